# -----------------------------------------------------------------------------
# test_comparator.py  defect_cmp model, resistor data and case check
# -----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from nevsize import check, comparator, corners, fit, kit, netlist, params, predict, resistor, sizer, spice

ROOT    = Path(__file__).parents[1]
LIMITS  = ROOT / "signoff" / "prefilter.limits.toml"
RAW     = ROOT / "tests" / "cases" / "netlist" / "defect_cmp_raw.spice"
HAND    = {"w_cin": 20, "l_cin": 1, "l_cres": 1400, "w_ctail": 5.5, "l_ctail": 2, "w_cgload": 1.5, "w_ctimer": 1, "l_ctimer": 2, "w_cload": 2,
           "l_cload": 20, "w_cgain": 4, "l_cgain": 1, "w_cswitch": 1, "l_cswitch": 0.5, "w_cpull": 0.42,
           "l_cpull": 0.5, "w_cen": 0.42, "l_cen": 1, "w_cinv": 0.42, "l_cinv": 2, "w_cdrive_p": 1,
           "w_cdrive_n": 0.42, "l_cdrive": 0.5}


@pytest.fixture(scope="module")
def spec():
    return sizer.read_spec(ROOT / "spec" / "default.toml")


@pytest.fixture(scope="module")
def model(spec):
    source = predict.data(str(ROOT / "tables"))
    return comparator.Model(HAND, spec, corners.read(LIMITS)["tt"], source, 10.0, 4.0,
                            resistor.read(str(ROOT / resistor.OUTPUT)))


# ---- specification ----------------------------------------------------------

def test_comparator_targets_default(spec):
    assert (spec.cmp_delay_us, spec.cmp_offset_mv, spec.cmp_threshold_mv) == (20, 15, 30)
    assert (spec.threshold_mv, spec.overdrive_mv, spec.comparator_na) == (300, 10, 60)


@pytest.mark.parametrize("old, new, message", [
    ("cmp_delay_us      = 20", "cmp_delay_us      = -20", "limits.cmp_delay_us must be positive"),
    ("cmp_offset_mv     = 15", 'cmp_offset_mv     = "15"', "limits.cmp_offset_mv is not a number"),
    ("threshold_mv = 300", "threshold_mv = 0", "spec.threshold_mv must be positive"),
    ("overdrive_mv = 10", "overdrive_mv = 300", "overdrive_mv must be below"),
    ("overdrive_mv = 10", "overdrive_mv = = 10", "garbled specification"),
])
def test_bad_comparator_target_fails(old, new, message):
    text = (ROOT / "spec" / "default.toml").read_text()
    assert old in text
    with pytest.raises(sizer.SizeError, match=message):
        sizer.parse_spec(text.replace(old, new))


# ---- resistor data ----------------------------------------------------------

def test_resistor_matches_the_kit_formula():
    # body and heads of sky130_fd_pr__res_xhigh_po at W = 0.35 um, 2 kohm/sq, 27 degC
    width = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    head = 188.2 / (0.35 - 0.056 + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)
    expected = 2000 * (1400 - 0.0592) / width + 2 * head
    found = resistor.resistance(resistor.read(str(ROOT / resistor.OUTPUT)), 1400, 27.0)
    assert found == pytest.approx(expected, rel=2e-3)


def test_resistor_corners_move_the_body():
    content = resistor.read(str(ROOT / resistor.OUTPUT))
    typical = resistor.resistance(content, 1000, 27.0)
    assert resistor.resistance(content, 1000, 27.0, "high") == pytest.approx(typical * 2300 / 2000, rel=5e-3)
    assert resistor.resistance(content, 1000, 27.0, "low") == pytest.approx(typical * 1700 / 2000, rel=5e-3)


def test_resistor_data_missing_or_garbled_fails(tmp_path):
    with pytest.raises(resistor.ResistorError, match="missing"):
        resistor.read(str(tmp_path / "none.toml"))
    broken = tmp_path / "broken.toml"
    broken.write_text((ROOT / resistor.OUTPUT).read_text().replace("[high]", "[hi]"))
    with pytest.raises(resistor.ResistorError, match="garbled"):
        resistor.read(str(broken))


# ---- predictions ------------------------------------------------------------

def test_supply_by_hand(model):
    # both tails and the gain load as W/L copies of the 10/4 diode at 20 nA
    expected = 20e-9 * (2 * (5.5 / 2) + 1.5 / 2) / (10 / 4)
    assert model.supply() == pytest.approx(expected, rel=0.1)


def pair_resistance(model) -> float:
    """R (1 + eta) + 2 n UT / I_T of a pair whose body is at its tail, eta = dVT/dVSB from the table."""
    current = model.tail(0.6)
    table = model.n_table
    eta = (predict.gate_voltage(table, current / 2, 20, 1, 1.0, 0.2, 27.0)
           - predict.gate_voltage(table, current / 2, 20, 1, 1.0, 0.0, 27.0)) / 0.2
    n = predict.slope_factor(model.source, table, current / 2, 20, 1, 1.0, 0.1, 27.0)
    return model.resistance * (1 + eta) + 2 * n * model.thermal / current


def test_transconductance_by_hand(model):
    trip = model.trip(1.65, 1.2, 1.2)
    assert model.transconductance(trip, 1.65, 1.2, 1.2) == pytest.approx(1 / pair_resistance(model), rel=0.1)


def test_mirror_offset_by_hand(model):
    # current mismatch of the mirror times the current into A, over Gd
    terms = model.offset_terms()
    gate = model.mirror_gate(model.tail(0.6))
    gm_id = predict.point(model.p_table, gate, 2, 20, gate, 0.0, 27.0)["gm_id"]
    epsilon = predict.pair_offset(model.source, predict.PFET, 2, 20) * gm_id
    expected = epsilon * model.tail(0.6) * pair_resistance(model)
    assert terms["load mirror"] == pytest.approx(expected, rel=0.15)
    assert terms["tails"] == 0


def test_nbias_area_by_hand(model):
    # two tails, the gain-stage load, the hold limiter and the timer sink
    assert model.nbias_gates()[0] == pytest.approx(2 * 5.5 * 2 + 2 * 1.5 * 2 + 1 * 2)


def test_worst_edge_and_error_in_both_orders():
    assert comparator.worst_edge(3.0, 2.0) == ("rising", 3.0)
    assert comparator.worst_edge(2.0, 3.0) == ("falling", 3.0)
    assert comparator.worst_error({"a": 1.0, "b": -2.0}) == ("b", -2.0)
    assert comparator.worst_error({"a": -2.0, "b": 1.0}) == ("a", -2.0)
    with pytest.raises(comparator.ComparatorError):
        comparator.worst_error({})


def test_missing_size_fails(spec):
    values = dict(HAND)
    del values["l_cres"]
    with pytest.raises(comparator.ComparatorError, match="l_cres"):
        comparator.Model(values, spec, corners.read(LIMITS)["tt"], predict.data(str(ROOT / "tables")), 10, 4,
                         resistor.read(str(ROOT / resistor.OUTPUT)))


def hand_case(spec, tmp_path, name, values=HAND):
    where = corners.read(LIMITS)["tt"]
    case = check.Case("hand", Path("hand.toml"), where, 1, 20e-9, 200e-15, where.vdd, spec=spec,
                      values={"w_nbias": 10.0, "l_tail": 4.0}, comparator=dict(values))
    folder = tmp_path / name
    folder.mkdir()
    (folder / "defect_cmp.spice").write_text(netlist.numeric(RAW.read_text(), values, str(RAW)))
    return case, folder


def test_delay_matches_ngspice_on_both_edges(spec, model, tmp_path):
    case, folder = hand_case(spec, tmp_path, "delay")
    case.predicted = {"cmp_delay_us": 30.0}
    simulated = check.run_cmp_delay(case, folder, str(kit.kit().model_library))
    predicted = model.delay(spec.overdrive_mv * 1e-3)
    assert predicted["rising"] * 1e6 == pytest.approx(simulated["cmp_rise_us"], rel=0.25)
    assert predicted["falling"] * 1e6 == pytest.approx(simulated["cmp_fall_us"], rel=0.25)
    assert predicted["trip"] == pytest.approx(simulated["cmp_trip_v"], abs=2e-3)


def test_threshold_error_matches_ngspice(spec, model, tmp_path):
    case, folder = hand_case(spec, tmp_path, "threshold")
    deck = check.cmp_sweep_deck(case, str(kit.kit().model_library))
    deck = deck.replace("vinn  INN  0 1.65", "vinn  INN  0 2.4").replace("vrefp REFP 0 1.2", "vrefp REFP 0 1.1")
    deck = deck.replace("vrefn REFN 0 1.2", "vrefn REFN 0 0.8").replace("dc vinp 1.5 1.8", "dc vinp 2.55 2.85")
    spice.run(deck, folder, "sweep")
    sweep = check.waveform(folder / "sweep.txt")
    simulated = check.crossing(sweep[:, 0], sweep[:, 1], case.vdd / 2, True) - 2.4 - 0.3
    predicted = model.threshold_errors(0.3)[(2.4, 0.8)]
    assert predicted == pytest.approx(simulated, abs=max(5e-3, 0.3 * abs(simulated)))


def enable_deck(case, library: str) -> str:
    """defect_cmp enabled at 2 us on a flat input and a 100 mV threshold, A, TB and OUT written out."""
    lines = check.cmp_preamble(case, library, "enable")
    lines[-1] = f"ven   EN   0 PWL(0 0 2u 0 2.1u {case.vdd:g})"
    return "\n".join([
        *lines, *check.bias_lines(case),
        "vinp  INP  0 1.65", "vinn  INN  0 1.65", "vrefp REFP 0 1.3", "vrefn REFN 0 1.2",
        "xdut INP INN REFP REFN OUT EN NBIAS VDD 0 defect_cmp", f"cload OUT 0 {case.load:.6g}", "",
        ".control", "tran 0.1u 200u 0 0.2u", "wrdata enable.txt v(xdut.a) v(xdut.tb) v(out)", ".endc", ".end"]) + "\n"


DESIGN = params.read(ROOT / "design" / "params" / "defect_cmp.spice")

# The hand point's 2/20 mirror puts a quarter of the design's gate charge on A,
# and the pairs' own drain and tail charge, which the model leaves out, then
# delays the first stage by about 2.7 us.
ENABLE_POINTS = [
    pytest.param(HAND, id="hand", marks=pytest.mark.xfail(strict=True, reason=(
        "first-stage settling predicted 8.0 us against 10.7 us from ngspice (-25.2 %), the drain and tail "
        "charge of the pairs is not modelled"))),
    pytest.param(DESIGN, id="design"),
]


@pytest.mark.parametrize("values", ENABLE_POINTS)
def test_blanking_and_settling_match_ngspice(spec, values, tmp_path):
    model = comparator.Model(values, spec, corners.read(LIMITS)["tt"], predict.data(str(ROOT / "tables")), 10.0,
                             4.0, resistor.read(str(ROOT / resistor.OUTPUT)))
    case, folder = hand_case(spec, tmp_path, "enable", values)
    spice.run(enable_deck(case, str(kit.kit().model_library)), folder, "enable")
    data = np.loadtxt(folder / "enable.txt")
    time, node_a, node_tb, output = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    level = node_a[-1]
    settled = time[np.nonzero(node_a > level + comparator.SETTLED_V)[0][-1] + 1] - 2e-6
    released = time[np.argmax(node_tb > case.vdd - comparator.RELEASE_V)] - 2e-6
    print(f"settling {model.first_stage_settling() * 1e6:.3g} us against {settled * 1e6:.3g} us, "
          f"blanking {model.blanking() * 1e6:.3g} us against {released * 1e6:.3g} us")
    assert model.first_stage_settling() == pytest.approx(settled, rel=0.25)
    assert model.blanking() == pytest.approx(released, rel=0.25)
    assert output.max() < case.vdd / 2


def figures_of(ratios=(3.0, 3.0), headrooms=(300.0, 300.0)) -> dict:
    return {name: {"supply_na": 40.0, "delay_us": 10.0, "offset_sigma_mv": 3.0, "threshold_error_mv": 5.0,
                   "blank_ratio": ratio, "top_headroom_mv": headroom}
            for name, ratio, headroom in zip(("tt", "ff_hot"), ratios, headrooms)}


MARGIN = comparator.BLANK_MARGIN


@pytest.mark.parametrize("ratios, met", [((MARGIN + 0.01, 4.0), True), ((MARGIN - 0.01, 4.0), False),
                                         ((4.0, MARGIN - 0.01), False)])
def test_blanking_condition_takes_the_least_corner(spec, ratios, met):
    condition = comparator.conditions_of(figures_of(ratios=ratios), spec)[1]
    assert condition.value == min(ratios)
    assert condition.met == met


HEADROOM = comparator.TOP_HEADROOM_MV


@pytest.mark.parametrize("headrooms, met", [((HEADROOM + 1, 400.0), True), ((HEADROOM - 1, 400.0), False),
                                            ((400.0, HEADROOM - 1), False)])
def test_headroom_condition_takes_the_least_corner(spec, headrooms, met):
    condition = comparator.conditions_of(figures_of(headrooms=headrooms), spec)[2]
    assert condition.value == min(headrooms)
    assert condition.met == met


def test_top_headroom_matches_ngspice(spec, tmp_path):
    # every input at 2.5 V at ss_cold, the corner with the least headroom
    where = corners.read(LIMITS)["ss_cold"]
    model = comparator.Model(DESIGN, spec, where, predict.data(str(ROOT / "tables")), 10.0, 4.0,
                             resistor.read(str(ROOT / resistor.OUTPUT)))
    folder = tmp_path
    (folder / "defect_cmp.spice").write_text(netlist.numeric(RAW.read_text(), DESIGN, str(RAW)))
    deck = "\n".join([
        "* defect_cmp with every input at the top of the range",
        spice.header(where.process, where.temp, str(kit.kit().model_library), where.res, where.cap).rstrip(),
        ".include defect_cmp.spice", f"vsup VDD 0 {where.vdd:g}", f"ven EN 0 {where.vdd:g}",
        "xnb NBIAS NBIAS 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=4", "iref VDD NBIAS 20n",
        "vinp INP 0 2.5", "vinn INN 0 2.5", "vrefp REFP 0 2.5", "vrefn REFN 0 2.5",
        "xdut INP INN REFP REFN OUT EN NBIAS VDD 0 defect_cmp", "",
        ".control", "op", "let input = v(xdut.a) - v(xdut.s2)", "let reference = v(xdut.a) - v(xdut.s4)",
        "print input reference", ".endc", ".end"]) + "\n"
    log = spice.run(deck, folder, "headroom")
    found = re.findall(r"^(?:input|reference) = (\S+)", log, re.M)
    assert len(found) == 2, log
    simulated = min(float(value) for value in found)
    print(f"headroom {model.top_headroom() * 1e3:.0f} mV against {simulated * 1e3:.0f} mV")
    assert model.top_headroom() == pytest.approx(simulated, rel=0.25)


# ---- case check -------------------------------------------------------------

def test_edges_picked_in_both_orders():
    time = np.linspace(0, 100e-6, 10001)
    for rise, fall in ((20e-6, 5e-6), (5e-6, 20e-6)):
        out = np.where((time > check.CMP_STEP_AT + rise) & (time < 60e-6 + fall), 3.3, 0.0)
        found = check.edge_delays(np.column_stack([time, out]), 3.3, 60e-6)
        assert found == pytest.approx((rise, fall), abs=2e-8)


def test_out_high_before_the_step_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(check.CheckError, match="high before the step"):
        check.edge_delays(np.column_stack([time, np.full(time.size, 3.3)]), 3.3, 60e-6)


def test_sample_that_never_trips_fails():
    sweep = np.linspace(1.6, 1.7, 51)
    up = np.column_stack([sweep, np.where(sweep > 1.65, 3.3, 0.0), np.zeros(51)])
    with pytest.raises(check.CheckError, match="never rises"):
        check.sample_trips(up, 3.3)


@pytest.mark.parametrize("first, second", [(1.652, 1.641), (1.641, 1.652)])
def test_sample_trips_read_each_sample(first, second):
    sweep = np.linspace(1.6, 1.7, 101)
    up = np.column_stack([sweep, np.where(sweep > first, 3.3, 0.0), np.where(sweep > second, 3.3, 0.0)])
    assert check.sample_trips(up, 3.3) == pytest.approx([first, second], abs=1e-3)


def test_comparator_miss_is_listed():
    rows = [check.Row("one", "cmp_delay_us", 30.0, 20.0), check.Row("one", "cmp_sigma_mv", 7.0, 7.2)]
    missed = check.miss_lines(rows)
    assert len(missed) == 1 and missed[0].startswith("miss:cases:one:cmp_delay_us")
    assert check.shares(rows)["cmp_delay_us"] == (0, 1) and check.shares(rows)["cmp_sigma_mv"] == (1, 1)


def test_garbled_sweep_file_fails(tmp_path):
    (tmp_path / "up.txt").write_text("1.6 0.0 1.6\n1.7 three 1.7\n")
    with pytest.raises(check.CheckError):
        check.waveform(tmp_path / "up.txt", 1)
