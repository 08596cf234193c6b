# -----------------------------------------------------------------------------
# test_startup_bench.py  figures read by the start-up bench
# -----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from nevsize import spice

import benchdeck

ROOT    = Path(__file__).parents[1]
DECK    = ROOT / "benches" / "startup.spice"
NETLIST = ROOT / "build" / "netlist" / "median3.spice"
MEDIAN  = "max(min(v(IN1), v(IN2)), min(max(v(IN1), v(IN2)), v(IN3)))"
SUFFIX  = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PREFIX  = ("settle_", "supply_max_na", "charge_100us_pc", "boost_overshoot_pct", "flag_")
WORST   = ("settle_us", "supply_max_na", "charge_100us_pc")
FLAGS   = ("flag_false_us", "flag_together_us")
BASE    = ("c3", "c4u", "c4d", "c5u", "c5d", "c15", "c16")
SHORT   = (*BASE, "c9", "c10", "c11", "c12", "c13", "c17", "c18", "c19", "c20", "c21")
EVERY   = ("c1", "c2", *SHORT, "c14")

# OUT of each case as EN rises, and the median it must reach
START   = {"c1": 0.0, "c2": 2.4, "c3": 0.0, "c4u": 0.9, "c4d": 2.4, "c5u": 0.9, "c5d": 2.4,
           "c9": 2.4, "c10": 0.9, "c11": 0.9, "c12": 0.9, "c13": 2.5, "c14": 2.5,
           "c15": 0.0, "c16": 0.0, "c17": 2.4, "c18": 2.35, "c19": 1.45, "c20": 1.325, "c21": 1.125}
TARGET  = {"c1": 2.4, "c2": 2.4, "c3": 2.4, "c4u": 2.4, "c4d": 0.9, "c5u": 2.4, "c5d": 0.9,
           "c9": 0.85, "c10": 0.85, "c11": 1.225, "c12": 1.275, "c13": 0.9, "c14": 1.475,
           "c15": 2.4, "c16": 2.45, "c17": 2.45, "c18": 2.4, "c19": 1.5, "c20": 1.225, "c21": 1.225}

# stand-in output capacitance and the voltage over which its slew fades out
COUT    = 800e-15
FADE    = 0.1e-3
IREF_NA = 20.0


# ---- deck and runs ----------------------------------------------------------

def deck_parameter(name: str) -> float:
    found = re.search(rf"^\.param\b.*?\b{name}=([-+0-9.e]+)([a-z]?)\b", DECK.read_text(), re.M)
    assert found, f"{DECK.name} sets no .param {name}"
    return float(found.group(1)) * SUFFIX[found.group(2)]


def inner_nets() -> list:
    """Paths below XDUT of the deck's initial conditions, as lists of names."""
    nets = re.findall(r"^\.ic\s+v\(xdut\.([\w.]+)\)", DECK.read_text(), re.M | re.I)
    return [net.lower().split(".") for net in nets]


def net_holders(paths: list, cell: str = "median3") -> tuple:
    """Resistors that give the stand-in every net of the initial conditions, and the
    subcircuits of the instances along deeper paths."""
    lines, cells = [], []
    for net in sorted({path[0] for path in paths if len(path) == 1}):
        lines.append(f"RHOLD_{net} {net} VSS 1meg")
    for instance in sorted({path[0] for path in paths if len(path) > 1}):
        below = [path[1:] for path in paths if len(path) > 1 and path[0] == instance]
        name = f"{cell}_{instance}"
        inner, deeper = net_holders(below, name)
        lines.append(f"{instance} VSS {name}")
        cells += [f".subckt {name} VSS", *inner, ".ends", *deeper]
    return lines, cells


def stand_in(up: float = 50.0, down: float = 50.0, offset: str = "0", drawn: str = "0",
             pulse: tuple = ()) -> str:
    """A behavioural median3.

    While EN is high, OUT slews at up or down (mV/us) to the median plus an
    offset. With EN low after the first 100 us, OUT leaks to 0 V with a
    time constant of 100 us.
    The current drawn from VDD may follow the node PULSE, a PWL of
    (time, level) points. The nets of the deck's initial conditions are
    held by resistors, because ngspice can stop at an initial condition on
    a net that does not exist.
    """
    total = COUT + deck_parameter("cload")
    slew = f"(v(TARGET) > v(OUT) ? {up * 1e3:g} : {down * 1e3:g})"
    approach = f"{total:g} * {slew} * tanh((v(TARGET) - v(OUT)) / {FADE:g})"
    leak = "(time > 1e-4 ? -v(OUT) / 1e8 : 0)"
    points = " ".join(f"{time:g} {level:g}" for time, level in ((0, 0), *pulse))
    lines, cells = net_holders(inner_nets())
    return "\n".join([*cells,
                      ".subckt median3 IN1 IN2 IN3 OUT EN IBIAS NBIAS VDD VSS",
                      *lines,
                      "RBIAS   IBIAS VSS 1meg",
                      "RNBIAS  NBIAS VSS 1meg",
                      f"COUT    OUT VSS {COUT:g}",
                      f"VPULSE  PULSE VSS PWL({points})",
                      f"BTARGET TARGET VSS V = {MEDIAN} + ({offset})",
                      f"BOUT    VSS OUT I = v(EN) > 1.65 ? {approach} : {leak}",
                      f"BDRAW   VDD VSS I = {drawn}",
                      ".ends"]) + "\n"


ENABLED = "(1 + tanh((v(EN) - 1.65) / 0.05)) / 2"
TRIP    = f"{ENABLED} * (1 + tanh((v(INP) - v(INN) - v(REFP) + v(REFN)) / 1m)) / 2"


def comparator(drawn: str = "0", trip: str = TRIP) -> str:
    """A behavioural defect_cmp: OUT is at VDD while EN is high and INP - INN
    exceeds REFP - REFN, and it draws a current from VDD.

    OUT moves over 1 mV of input and 50 mV of EN, because a hard switch
    stops the transient where OUT of median3 crosses the threshold.
    """
    return "\n".join([".subckt defect_cmp INP INN REFP REFN OUT EN NBIAS VDD VSS",
                      f"BOUT    OUT VSS V = v(VDD) * {trip}",
                      f"BDRAW   VDD VSS I = {drawn}",
                      ".ends"]) + "\n"


def bench(dut: str, appended: str = "", text: str | None = None, compare: str | None = None) -> str:
    """The committed deck with a DUT in place of its own cells and sizes.

    The stand-ins hold no transistor, so the kit's models are left out to
    keep each run short. An empty DUT leaves out both cells.
    """
    title, body = benchdeck.split(DECK.read_text() if text is None else text, DECK.name)
    if dut:
        dut += comparator() if compare is None else compare
    return f"{title}\n.temp 27\n{dut}{body}\n{appended}.end\n"


def figures(log: str, where: str) -> dict:
    """Every figure line of a log, which must read 'name = number' and appear once."""
    found = {}
    for line in log.splitlines():
        if not line.startswith(PREFIX):
            continue
        match = re.fullmatch(rf"(\w+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise spice.SpiceError(f"garbled figure line in {where}: {line!r}")
        name, value = match.groups()
        if name in found:
            raise spice.SpiceError(f"two {name} lines in {where}")
        found[name] = float(value)
    return found


def startup(deck: str, folder: Path, cases: tuple = SHORT) -> dict:
    log = spice.run(deck, folder, name="startup", timeout=120)
    found = figures(log, str(folder / "startup.log"))
    wanted = (*WORST, *FLAGS, *(f"settle_{case}_us" for case in cases))
    missing = [name for name in wanted if name not in found]
    if missing:
        raise spice.SpiceError(f"no {', '.join(missing)} in {folder / 'startup.log'}")
    return found


def settle_time(case: str, up: float, down: float) -> float:
    """us from the EN edge to the 10 mV band. OUT starts when EN crosses half of VDD."""
    distance = abs(TARGET[case] - START[case])
    if distance <= 0.010:
        return 0.0
    slew = up if TARGET[case] > START[case] else down
    return deck_parameter("edge") / 2 * 1e6 + (distance - 0.010) * 1e3 / slew


def replaced(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, f"{DECK.name} holds {text.count(old)} copies of {old!r}"
    return text.replace(old, new)


def edge_time(after_us: float) -> float:
    """Absolute time of a point after the EN edge of every case but c1."""
    return (deck_parameter("enable_us") + after_us) * 1e-6


def square(start_us: float, stop_us: float, level: float = 1.0) -> tuple:
    """A pulse between two times after the EN edge, with 1 ns edges."""
    start, stop = edge_time(start_us), edge_time(stop_us)
    return ((start, 0), (start + 1e-9, level), (stop, level), (stop + 1e-9, 0))


# ---- planted deck bugs ------------------------------------------------------

def garbled_figure(text: str) -> str:
    """Deliberate test bug: the worst settling time is printed as a broken number."""
    return replaced(text, "print settle_us\n", "echo settle_us = 2.5e+0x\n")


def relisted(text: str, cases: str) -> str:
    """The deck with its short list replaced by cases, whatever near is."""
    text, count = re.subn(r"^(\s*)set cases = \( c[^$]*?\)$", rf"\g<1>set cases = ( {cases} )", text, flags=re.M)
    assert count == 1, f"{DECK.name} holds no short list of cases"
    text, count = re.subn(r"^(\s*)set cases = \( \$cases c9 [^$]*?\)$", r"\g<1>set cases = ( $cases )", text,
                          flags=re.M)
    assert count == 1, f"{DECK.name} holds no close pairs added with near"
    return text


def unknown_case(text: str) -> str:
    """Deliberate test bug: the short list names a case that the table does not hold."""
    return relisted(text, "c3 c99")


def no_startup_case(text: str) -> str:
    """Deliberate test bug: the short list holds the step case alone."""
    return relisted(text, "c6")


# ---- settling ---------------------------------------------------------------

@pytest.mark.parametrize("up, down", [(20.0, 50.0), (50.0, 20.0)])
def test_settling_of_each_case_and_the_slowest(up, down, tmp_path):
    # c16 rises 2.45 V and is slowest with a slow rise; c13 falls 1.6 V and
    # is slowest with a slow fall
    found = startup(bench(stand_in(up, down)), tmp_path)
    for case in SHORT:
        assert found[f"settle_{case}_us"] == pytest.approx(settle_time(case, up, down), rel=2e-3)
    expected = max(settle_time(case, up, down) for case in SHORT)
    assert found["settle_us"] == pytest.approx(expected, rel=2e-3)


def test_offset_just_inside_the_band_settles(tmp_path):
    found = startup(bench(stand_in(offset="0.0095")), tmp_path)
    assert found["settle_us"] == pytest.approx(settle_time("c16", 50.0, 50.0), rel=2e-3)


def test_offset_just_past_the_band_reads_the_window(tmp_path):
    found = startup(bench(stand_in(offset="0.0105")), tmp_path)
    assert found["settle_us"] == deck_parameter("window_us")
    assert all(found[f"settle_{case}_us"] == deck_parameter("window_us") for case in SHORT)
    assert "OUT is outside the band at the end of the window" in (tmp_path / "startup.log").read_text()


@pytest.mark.parametrize("bump, expected_us", [(0.0105, 160.0 + 0.5e-3 / 50e-3), (0.0095, None)])
def test_late_excursion_sets_the_settling_time(bump, expected_us, tmp_path):
    # OUT leaves for the median plus the bump 150 us after the edge and
    # returns 10 us later, falling at 50 mV/us
    found = startup(bench(stand_in(offset=f"{bump} * v(PULSE)", pulse=square(150, 160))), tmp_path)
    expected = expected_us if expected_us else settle_time("c16", 50.0, 50.0)
    assert found["settle_us"] == pytest.approx(expected, rel=1e-3)


def test_step_case_is_left_out_of_settling(tmp_path):
    # three inputs near 1.65 V occur in c6 alone, and hold OUT 50 mV off there
    found = startup(bench(stand_in(offset="abs(v(IN1) - 1.65) < 0.05 ? 0.05 : 0")), tmp_path)
    assert "settle_c6_us" not in found
    assert found["settle_us"] == pytest.approx(settle_time("c16", 50.0, 50.0), rel=2e-3)


def test_every_case_with_full_set(tmp_path):
    # a 1 ms power-down leaks OUT of c1 to 0.1 mV, and c2 starts at the median
    appended = ".param full=1 powerdown_ms=1\n"
    found = startup(bench(stand_in(), appended), tmp_path, EVERY)
    for case in EVERY:
        assert found[f"settle_{case}_us"] == pytest.approx(settle_time(case, 50.0, 50.0), rel=2e-3, abs=1e-3)
    assert found["settle_us"] == pytest.approx(settle_time("c16", 50.0, 50.0), rel=2e-3)


def test_near_off_leaves_out_the_close_pairs(tmp_path):
    # the prediction check runs the short list with near=0
    found = startup(bench(stand_in(), ".param near=0\n"), tmp_path, BASE)
    assert all(f"settle_{case}_us" not in found for case in SHORT[len(BASE):])
    assert found["settle_us"] == pytest.approx(settle_time("c16", 50.0, 50.0), rel=2e-3)


def test_step_case_off_leaves_out_the_step(tmp_path):
    found = startup(bench(stand_in(), ".param step_case=0\n"), tmp_path)
    assert "boost_overshoot_pct" not in found
    assert "boost_overshoot_pct" in startup(bench(stand_in()), tmp_path / "with")


def test_short_list_leaves_out_the_long_cases(tmp_path):
    found = startup(bench(stand_in()), tmp_path)
    assert all(f"settle_{case}_us" not in found for case in ("c1", "c2", "c14"))


# ---- supply -----------------------------------------------------------------

def test_supply_reads_a_pulse_of_1us(tmp_path):
    found = startup(bench(stand_in(drawn="100n * v(PULSE)", pulse=square(50, 51))), tmp_path)
    assert found["supply_max_na"] == pytest.approx(100.0 + IREF_NA, rel=2e-3)


def test_supply_of_a_shorter_pulse_reads_its_average(tmp_path):
    found = startup(bench(stand_in(drawn="100n * v(PULSE)", pulse=square(50, 50.5))), tmp_path)
    assert found["supply_max_na"] == pytest.approx(50.0 + IREF_NA, rel=2e-3)


def test_supply_before_the_enable_edge_is_left_out(tmp_path):
    pulse = square(-1.5, -0.1, 10) + square(50, 51)
    found = startup(bench(stand_in(drawn="100n * v(PULSE)", pulse=pulse)), tmp_path)
    assert found["supply_max_na"] == pytest.approx(100.0 + IREF_NA, rel=2e-3)


@pytest.mark.parametrize("drawn, peak_na", [("100n * v(PULSE) * v(IN1)", 240.0),
                                            ("100n * v(PULSE) * (3.3 - v(IN1))", 250.0)])
def test_largest_supply_and_charge_over_the_cases(drawn, peak_na, tmp_path):
    # IN1 is 2.4 V in c5u and 0.8 V to 1.2 V in every other counted case, so
    # the first slope peaks in c5u and the second where IN1 is 0.8 V
    found = startup(bench(stand_in(drawn=drawn, pulse=square(50, 51))), tmp_path)
    assert found["supply_max_na"] == pytest.approx(peak_na + IREF_NA, rel=2e-3)
    assert found["charge_100us_pc"] == pytest.approx(IREF_NA * 0.1 + peak_na * 1e-3, rel=5e-4)


def test_step_case_is_left_out_of_the_supply(tmp_path):
    drawn = "100n * v(PULSE) * (abs(v(IN1) - 1.65) < 0.05 ? 10 : 1)"
    found = startup(bench(stand_in(drawn=drawn, pulse=square(50, 51))), tmp_path)
    assert found["supply_max_na"] == pytest.approx(100.0 + IREF_NA, rel=2e-3)


@pytest.mark.parametrize("start_us, counted", [(98.5, True), (100.5, False)])
def test_charge_counts_the_first_100us(start_us, counted, tmp_path):
    # 1 uA for 1 us is 1 pC, on top of 2 pC from the bias source
    found = startup(bench(stand_in(drawn="1u * v(PULSE)", pulse=square(start_us, start_us + 1))), tmp_path)
    assert found["charge_100us_pc"] == pytest.approx(2.0 + (1.0 if counted else 0.0), rel=1e-3)


# ---- overshoot --------------------------------------------------------------

@pytest.mark.parametrize("bump, expected", [("0.005", 25.0), ("-0.005", 0.0)])
def test_overshoot_after_the_step(bump, expected, tmp_path):
    # 5 mV above the new median for 10 us reads 25 % of the 20 mV step, and a
    # dip below it reads none
    step_us = deck_parameter("step_us")
    pulse = square(step_us + 5, step_us + 15)
    found = startup(bench(stand_in(offset=f"{bump} * v(PULSE)", pulse=pulse)), tmp_path)
    assert found["boost_overshoot_pct"] == pytest.approx(expected, abs=0.05)


def test_settled_output_reads_no_overshoot(tmp_path):
    assert startup(bench(stand_in()), tmp_path)["boost_overshoot_pct"] == pytest.approx(0.0, abs=0.05)


# ---- false flag --------------------------------------------------------------

def flag_time(up: float, lag_us: float) -> float:
    """us for which OUT of the stand-in defect_cmp is high in c7 and c8.

    OUT of median3 rises from 0.9 V at up (mV/us) and leaves the 100 mV
    threshold below IN2 (2.4 V) at 2.3 V. defect_cmp reads from lag_us after
    the EN edge of median3.
    """
    below = (2.3 - 0.9) * 1e3 / up
    return max(0.0, below - lag_us)


@pytest.mark.parametrize("up", [10.0, 50.0])
def test_flag_reads_the_time_above_the_threshold(up, tmp_path):
    # At 10 mV/us OUT is still 0.4 V low when defect_cmp starts in c7, and at
    # 50 mV/us it is settled by then, so the ordered flag reads 40 us or none
    found = startup(bench(stand_in(up=up)), tmp_path)
    assert found["flag_false_us"] == pytest.approx(flag_time(up, deck_parameter("order_us")), abs=0.15)
    assert found["flag_together_us"] == pytest.approx(flag_time(up, 0.0), abs=0.15)


def test_flag_starts_with_its_own_enable(tmp_path):
    # a stand-in whose OUT follows EN of defect_cmp alone reads the rest of the window
    window, order = deck_parameter("window_us"), deck_parameter("order_us")
    found = startup(bench(stand_in(), compare=comparator(trip=ENABLED)), tmp_path)
    assert found["flag_false_us"] == pytest.approx(window - order, abs=0.15)
    assert found["flag_together_us"] == pytest.approx(window, abs=0.15)


def test_comparator_is_off_in_the_startup_cases(tmp_path):
    # 1 uA drawn while EN of defect_cmp is high would show in every supply figure
    found = startup(bench(stand_in(), compare=comparator("v(EN) > 1.65 ? 1u : 0")), tmp_path)
    assert found["supply_max_na"] == pytest.approx(IREF_NA, rel=2e-3)


# ---- runs that must fail ----------------------------------------------------

def test_missing_dut_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        startup(bench(""), tmp_path)


def test_garbled_figure_line_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="garbled figure line"):
        startup(bench(stand_in(), text=garbled_figure(DECK.read_text())), tmp_path)


def test_unknown_case_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        startup(bench(stand_in(), text=unknown_case(DECK.read_text())), tmp_path)
    log = (tmp_path / "startup.log").read_text()
    assert "startup: unknown case c99" in log and "settle_us" not in log


def test_list_without_a_startup_case_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        startup(bench(stand_in(), text=no_startup_case(DECK.read_text())), tmp_path)
    assert "the list holds no start-up case" in (tmp_path / "startup.log").read_text()


@pytest.mark.parametrize("appended", [".param window_us=99\n", ".param step_us=300\n", ".param step_us=0\n"])
def test_window_without_room_fails(appended, tmp_path):
    with pytest.raises(spice.SpiceError):
        startup(bench(stand_in(), appended), tmp_path)
    log = (tmp_path / "startup.log").read_text()
    assert "startup: window of" in log and "settle_us" not in log


def test_transient_cut_short_fails(tmp_path):
    # the square root goes negative 60 us after the edge and stops the transient there
    with pytest.raises(spice.SpiceError):
        startup(bench(stand_in(offset=f"0.001 * sqrt({edge_time(60):g} - time)")), tmp_path)
    log = (tmp_path / "startup.log").read_text()
    assert "transient ended at" in log and "settle_us" not in log


def test_figure_reader_rejects_bad_lines():
    assert figures("settle_us = 2.5e+01\nsupply_max_na = 160\n", "log") == {"settle_us": 25.0,
                                                                           "supply_max_na": 160.0}
    for text in ("settle_us = nan\n", "settle_us = 1.2.3\n", "settle_us =\n",
                 "settle_us = 1\nsettle_us = 2\n"):
        with pytest.raises(spice.SpiceError):
            figures(text, "log")


# ---- initial conditions -----------------------------------------------------

def subcircuits(text: str) -> dict:
    """Instance lines of each subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    cells, lines = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            lines = cells.setdefault(words[1].lower(), [["ports", *words[2:]]])
        elif words[0].lower() == ".ends":
            lines = None
        elif lines is not None:
            lines.append([word for word in words if "=" not in word])
    return {name: [[word.lower() for word in words] for words in lines] for name, lines in cells.items()}


def reaches(cells: dict, cell: str, path: list) -> bool:
    """Whether a net path (instance names, then the net) exists below a cell."""
    lines = cells.get(cell, [])
    if len(path) == 1:
        return any(path[0] in words[1:] for words in lines)
    below = [words[-1] for words in lines if words[0] == path[0]]
    return bool(below) and reaches(cells, below[0], path[1:])


def test_initial_conditions_name_nets_of_median3():
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} is missing; 'make netlists' builds it"
    cells = subcircuits(NETLIST.read_text())
    assert "median3" in cells, f"{NETLIST.relative_to(ROOT)} holds no median3"

    inner = inner_nets()
    assert inner, f"{DECK.name} holds no initial condition inside median3"
    missing = [".".join(path) for path in inner if not reaches(cells, "median3", path)]
    assert not missing, f"not nets of median3: {', '.join(missing)}"

    deck = subcircuits(".subckt top\n" + DECK.read_text().split("\n", 1)[1] + "\n.ends\n")
    nets = re.findall(r"^\.ic\s+v\(([\w.]+)\)", DECK.read_text(), re.M | re.I)
    outer = [net.lower() for net in nets if "." not in net]
    assert all(reaches(deck, "top", [net]) for net in outer), f"top-level nets: {', '.join(outer)}"


def test_net_search_finds_only_nets():
    cells = subcircuits(".subckt cell A B\nX1 A N1 VSS inner W=1\n.ends\n"
                        ".subckt inner P Q VSS\nR1 P DEEP 1k\n.ends\n")
    assert reaches(cells, "cell", ["n1"]) and reaches(cells, "cell", ["x1", "deep"])
    assert not reaches(cells, "cell", ["n2"]) and not reaches(cells, "cell", ["x1", "n1"])
    assert not reaches(cells, "cell", ["x2", "deep"]) and not reaches(cells, "nokit", ["n1"])
