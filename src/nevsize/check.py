# -----------------------------------------------------------------------------
# check.py  predictions of sized cases against ngspice
# -----------------------------------------------------------------------------
import math
import re
import sys
import tempfile
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import tomli_w

from . import comparator, corners, kit, netlist, predict, resistor, sizer, spice
from .revision import revision


class CheckError(Exception):
    pass


# ---- settings ---------------------------------------------------------------

QUANTITIES = ("gm_in", "gm_steer", "settle_us", "startup_us", "tracking_mv", "sigma_mv", "cmp_delay_us",
              "cmp_sigma_mv")
UNITS      = {"gm_in": "nS", "gm_steer": "nS", "settle_us": "us", "startup_us": "us", "tracking_mv": "mV",
              "sigma_mv": "mV", "cmp_delay_us": "us", "cmp_sigma_mv": "mV"}
SCALES     = {"gm_in": 1e9, "gm_steer": 1e9, "settle_us": 1.0, "startup_us": 1.0, "tracking_mv": 1.0,
              "sigma_mv": 1.0, "cmp_delay_us": 1.0, "cmp_sigma_mv": 1.0}
PREDICTED  = {"tracking_mv": "tracking_error_mv"}
COMPARATOR = ("cmp_delay_us", "cmp_sigma_mv")
CMP_PREDICTED = {"cmp_delay_us": "delay_us", "cmp_sigma_mv": "offset_sigma_mv"}

TOLERANCE = 0.25
SHARE     = 0.80

RAW       = "build/xschem/median3.spice"
CMP_RAW   = "build/xschem/defect_cmp.spice"
CASES     = "tests/cases"
TRACK     = "benches/track.spice"
STARTUP   = "benches/startup.spice"

# static triple on IN1, IN2 and IN3; cell 2 carries the median
TRIPLE        = (0.8, 1.65, 2.5)
BALANCED_CELL = "xc2"
INPUT_SIDE    = ("xp1a", "xp1b")
STEER_DEVICE  = "xs1"
NFET_MODEL    = "msky130_fd_pr__nfet_g5v0d10v5"

# step on the median input
STEP_V      = 0.05
STEP_AT     = 10e-6
SETTLE_BAND = 0.01
STEP_WINDOW = 400e-6

EDGE         = 10e-9
POINTS       = 4000
WINDOW_RATIO = 5.0

# start-up bench
STARTUP_RATIO   = 3.0
STARTUP_CASES   = "startup_cases"
PREDICTED_CASE  = re.compile(r"startup_(\w+)_us")
NEVER_SETTLED   = "OUT is outside the band at the end of the window"

# mismatch, in the mismatch section of the case's own process (tt_mm, ss_mm, ff_mm)
MC_SAMPLES = 40
MC_SEED    = 1

# defect_cmp: delay bench levels, the step about the trip point and the sweeps
CMP_INN        = 1.65
CMP_REF        = 1.2
CMP_BELOW      = 0.1
CMP_STEP_AT    = 10e-6
CMP_WINDOW     = 60e-6
CMP_SPAN       = 0.15
CMP_FINE       = 0.5e-3
CMP_COARSE     = 2e-3
CMP_MC_SPAN    = 0.045


# ---- cases ------------------------------------------------------------------

CORNER_KEYS = ("process", "vdd", "temp", "res", "cap")


@dataclass
class Case:
    name: str
    path: Path
    corner: corners.Corner
    seed: int
    bias: float
    load: float
    vdd: float
    spec: object = None
    values: dict = field(default_factory=dict)
    predicted: dict = field(default_factory=dict)
    comparator: dict = field(default_factory=dict)


def read_case(path, limits=corners.LIMITS) -> Case:
    """Corner, seed, bias and load of one case file; the sizer reads the rest.

    The corner is either named from the limits file or given whole by its
    process, vdd and temp, and then carries the name of the case.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"case file not found: {path}")
    try:
        content = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: garbled case file ({error})") from None

    table = content.get("case")
    if not isinstance(table, dict):
        raise CheckError(f"{path}: no [case] table")
    unknown = set(table) - {"corner", "seed", *CORNER_KEYS}
    if unknown:
        raise CheckError(f"{path}: unknown key {sorted(unknown)[0]} in [case]")
    corner = case_corner(path, table, limits)
    seed = table.get("seed", MC_SEED)
    if not isinstance(seed, int) or isinstance(seed, bool) or seed < 1:
        raise CheckError(f"{path}: seed must be a positive integer")

    spec = content.get("spec")
    if not isinstance(spec, dict):
        raise CheckError(f"{path}: no [spec] table")
    try:
        bias = float(spec["ibias_na"]) * 1e-9
        load = float(spec["load_ff"]) * 1e-15
    except (KeyError, TypeError, ValueError):
        raise CheckError(f"{path}: [spec] needs numeric ibias_na and load_ff") from None
    if bias <= 0 or load <= 0:
        raise CheckError(f"{path}: ibias_na and load_ff must be positive")
    try:
        vdd = corners.supply(corner, float(spec.get("vdd_v", corners.NOMINAL_VDD)))
    except (TypeError, ValueError):
        raise CheckError(f"{path}: vdd_v must be a number") from None
    return Case(path.stem, path, corner, seed, bias, load, vdd)


def case_corner(path: Path, table: dict, limits) -> corners.Corner:
    own = {key: table[key] for key in CORNER_KEYS if key in table}
    try:
        if "corner" in table:
            if own:
                raise CheckError(f"{path}: [case] gives a corner and {sorted(own)[0]}; give one or the other")
            found = corners.read(limits)
            if table["corner"] not in found:
                raise CheckError(f"{path}: corner {table['corner']!r} is not one of {', '.join(found)} "
                                 f"in {limits}")
            return found[table["corner"]]
        missing = [key for key in ("process", "vdd", "temp") if key not in own]
        if missing:
            raise CheckError(f"{path}: [case] needs a corner, or process, vdd and temp (no {missing[0]})")
        return corners.make(path.stem, **own, source=str(path))
    except corners.CornerError as error:
        raise CheckError(str(error)) from None


def case_files(arguments) -> list[Path]:
    """Case files named on the command line, or every one under tests/cases."""
    if arguments:
        return [Path(argument) for argument in arguments]
    found = sorted(Path(CASES).glob("*.toml"))
    if not found:
        raise CheckError(f"no case files (*.toml) under {CASES}")
    return found


# ---- sizer and predictions --------------------------------------------------

def spec_text(case: Case) -> str:
    """The case file without its [case] table, as the sizer reads it."""
    content = tomllib.loads(case.path.read_text())
    return tomli_w.dumps({name: table for name, table in content.items() if name != "case"})


def size_spec(text: str, source: str, limits=corners.LIMITS) -> tuple:
    """Device parameters for one specification, or the reason there are none."""
    try:
        spec = sizer.parse_spec(text, source)
        result = sizer.size(spec, limits=limits)
        values = {name.lower(): float(value) for name, value in result.values.items()}
    except Exception as error:
        return None, None, None, f"{type(error).__name__}: {error}"
    try:
        sized = sizer.size_comparator(spec, values, limits=limits)
        return spec, values, {name: float(value) for name, value in sized.values.items()}, ""
    except Exception as error:
        return spec, values, None, f"{type(error).__name__}: {error}"


def predict_case(case: Case) -> tuple:
    """Predicted quantities of a sized case in display units, or the reason there are none."""
    try:
        # the start-up bench hangs defect_cmp on NBIAS, enabled or not
        loads = comparator.nbias_loads(case.comparator) if case.comparator else ()
        figures = predict.predict(case.values, case.spec, case.corner, tracking=True, nbias_loads=loads)
        names = {quantity: PREDICTED.get(quantity, quantity) for quantity in QUANTITIES if quantity not in COMPARATOR}
        missing = [name for name in names.values() if name not in figures]
        if missing:
            return None, f"the predictor gives no {missing[0]}"
        predicted = {quantity: float(figures[name]) * SCALES[quantity] for quantity, name in names.items()}
        if case.comparator:
            figures_cmp = comparator.predict_comparator(
                case.comparator, case.spec, case.corner, predict.data(), case.values["w_nbias"],
                case.values["l_tail"], resistor.read())
            predicted.update({quantity: float(figures_cmp[name]) for quantity, name in CMP_PREDICTED.items()})
        predicted.update({name: float(value) for name, value in figures.items()
                          if PREDICTED_CASE.fullmatch(name)})
        return predicted, ""
    except Exception as error:
        return None, f"{type(error).__name__}: {error}"


def size_cases(paths: list[Path], workers: int, limits=corners.LIMITS) -> tuple[list[Case], list]:
    """Read, size and predict every case; cases that share a specification are sized once.

    The sizer is pure Python, so the work is spread over processes, not threads.
    """
    cases, rows = [], []
    for path in paths:
        try:
            case = read_case(path, limits)
            cases.append((case, spec_text(case)))
        except CheckError as error:
            rows += [Row(Path(path).stem, quantity, failure=str(error)) for quantity in QUANTITIES]

    texts = list(dict.fromkeys(text for _, text in cases))
    sources = [next(str(case.path) for case, text in cases if text == key) for key in texts]
    with ProcessPoolExecutor(max_workers=max(1, min(workers, len(texts) or 1))) as pool:
        designs = dict(zip(texts, pool.map(size_spec, texts, sources, [limits] * len(texts))))
        sized = []
        for case, text in cases:
            spec, values, compared, failure = designs[text]
            if failure and values is None:
                rows += [Row(case.name, quantity, failure=failure) for quantity in QUANTITIES]
                continue
            if failure:
                rows += [Row(case.name, quantity, failure=failure) for quantity in COMPARATOR]
            case.spec, case.values, case.comparator = spec, values, compared or {}
            sized.append(case)
        predictions = list(pool.map(predict_case, sized))

    ready = []
    for case, (predicted, failure) in zip(sized, predictions):
        if failure:
            rows += [Row(case.name, quantity, failure=failure) for quantity in QUANTITIES]
        else:
            case.predicted = predicted
            ready.append(case)
    return ready, rows


# ---- decks ------------------------------------------------------------------

def dut(out: str = "OUT", bias_node: str = "IBIAS", nbias: str = "NBIAS", instance: str = "XDUT") -> str:
    return f"{instance} IN1 IN2 IN3 {out} EN {bias_node} {nbias} VDD 0 median3"


def vector(device: str) -> str:
    return f"@m.xdut.{BALANCED_CELL}.{device}.{NFET_MODEL}[gm]"


def preamble(case: Case, library: str, title: str, enable: str, bias: str) -> list[str]:
    """Title, models, median3, supply, EN and the bias source of a transient deck."""
    corner = case.corner
    return [
        f"* nevsize check {case.name}  {title}",
        spice.header(corner.process, corner.temp, library, corner.res, corner.cap).rstrip(),
        ".include median3.spice",
        "",
        dut(),
        f"vsup  VDD  0 {case.vdd:g}",
        f"ven   EN   0 {enable}",
        f"iref  VDD  IBIAS {bias}",
    ]


def step_deck(case: Case, library: str, window: float) -> str:
    final = TRIPLE[1] + STEP_V
    stop = STEP_AT + window
    tmax = stop / POINTS
    gm_in = " + ".join(vector(device) for device in INPUT_SIDE)
    return "\n".join([
        *preamble(case, library, f"operating point and {STEP_V * 1e3:g} mV step",
                  f"{case.vdd:g}", f"{case.bias:.6g}"),
        f"vin1  IN1  0 {TRIPLE[0]:g}",
        f"vin2  IN2  STEP {TRIPLE[1]:g}",
        f"vstep STEP 0 PWL(0 0 {STEP_AT:.6g} 0 {STEP_AT + EDGE:.6g} {STEP_V:g})",
        f"vin3  IN3  0 {TRIPLE[2]:g}",
        f"cload OUT  0 {case.load:.6g}",
        "",
        ".control",
        "op",
        f"let gm_in = {gm_in}",
        f"let gm_steer = {vector(STEER_DEVICE)}",
        "print gm_in gm_steer",
        f"tran {tmax:.6g} {stop:.6g} 0 {tmax:.6g}",
        "wrdata step.txt v(out)",
        f"alter vin2 dc = {final:g}",
        "op",
        "let final_v = v(out)",
        "print final_v",
        ".endc",
        ".end",
    ]) + "\n"


def bench_deck(case: Case, library: str, bench: str, title: str, parameters: dict | None = None) -> str:
    """A bench deck of the project on the case's netlist, corner, supply and load.

    The bench's own copy of the cells and its include of the committed sizes
    are dropped, and its vdd, cload and ibias parameters are set to the case's,
    as is any further bench parameter given.
    """
    lines, inside = [], False
    for line in bench.splitlines()[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if inside:
                raise CheckError("the bench deck opens a .subckt before the last one ends")
            inside = True
        if not inside and word not in (".include", ".lib"):
            lines.append(line)
        if word == ".ends":
            inside = False
    if inside:
        raise CheckError("the bench deck has a .subckt without .ends")
    text = "\n".join(lines)
    values = {"vdd": f"{case.vdd:g}", "cload": f"{case.load:.6g}", "ibias": f"{case.bias:.6g}",
              **(parameters or {})}
    for name, value in values.items():
        text, count = re.subn(parameter_line(name), rf"\g<1>{value}", text, flags=re.M | re.I)
        if count != 1:
            raise CheckError(f"the bench deck sets .param {name} {count} times; once is needed")
    corner = case.corner
    cells = [".include median3.spice"]
    if re.search(r"^x\S*\s.*\sdefect_cmp\s*$", text, re.M | re.I):
        cells.append(".include defect_cmp.spice")
    return "\n".join([f"* nevsize check {case.name}  {title}",
                      spice.header(corner.process, corner.temp, library, corner.res, corner.cap).rstrip(),
                      *cells, text]) + "\n"


def parameter_line(name: str) -> str:
    return rf"^(\.param\b.*?\s{name}\s*=\s*)(\S+)"


def bench_parameter(bench: str, name: str) -> float:
    """A plain number that a bench deck sets with .param."""
    found = re.findall(parameter_line(name), bench, re.M | re.I)
    if len(found) != 1:
        raise CheckError(f"the bench deck sets .param {name} {len(found)} times; once is needed")
    try:
        return float(found[0][1])
    except ValueError:
        raise CheckError(f"the bench deck sets .param {name} to {found[0][1]!r}, not a plain number") from None


def mismatch_circuit(case: Case, library: str, samples: int) -> str:
    """One copy of median3 per sample, each with its own bias source and load."""
    corner = case.corner
    lines = [f"* nevsize check {case.name}  {samples} mismatch samples",
             spice.header(f"{corner.process}_mm", corner.temp, library).rstrip(),
             ".include median3.spice",
             f"vsup VDD 0 {case.vdd:g}",
             f"ven  EN  0 {case.vdd:g}"]
    lines += [f"vin{k} IN{k} 0 {value:g}" for k, value in enumerate(TRIPLE, start=1)]
    for k in range(samples):
        lines.append(dut(f"OUT{k}", f"IBIAS{k}", f"NBIAS{k}", f"XDUT{k}"))
        lines.append(f"iref{k} VDD IBIAS{k} {case.bias:.6g}")
        lines.append(f"cload{k} OUT{k} 0 {case.load:.6g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def mismatch_deck(case: Case, samples: int) -> str:
    """Seed first, then read the circuit, because the kit draws its mismatch while parsing."""
    outputs = " ".join(f"v(out{k})" for k in range(samples))
    return (f"* nevsize check {case.name}  mismatch, seed {case.seed}\n"
            ".control\n"
            f"setseed {case.seed}\n"
            "source circuit.cir\n"
            "op\n"
            f"wrdata mismatch.txt {outputs}\n"
            ".endc\n"
            ".end\n")


# ---- measurements -----------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(log: str, name: str) -> float:
    """Value of one 'print' line of an ngspice log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.M)
    if not found:
        raise CheckError(f"the log holds no {name}")
    if len(found) > 1:
        raise CheckError(f"the log holds {name} {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise CheckError(f"{name} is not a finite number")
    return value


def waveform(path, columns: int = 1) -> np.ndarray:
    try:
        data = spice.read_wrdata(path, columns)
    except spice.SpiceError as error:
        raise CheckError(str(error)) from None
    if data.shape[0] < 2:
        raise CheckError(f"{path}: {data.shape[0]} rows in the wrdata file")
    if not np.all(np.isfinite(data)):
        raise CheckError(f"{path}: values that are not finite")
    return data


def last_exit(time, value, target: float, band: float, start: float, what: str) -> float:
    """Time after start at which value enters target +- band for the last time.

    The crossing is interpolated between the last sample outside the band and
    the one after it. Ending outside the band is a failure.
    """
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(value, dtype=float) - target)
    if error[-1] > band:
        raise CheckError(f"{what}: OUT ends {error[-1] * 1e3:.3g} mV from {target:.4g} V, "
                         f"outside the {band * 1e3:.3g} mV band")
    outside = np.flatnonzero(error > band)
    if not outside.size:
        raise CheckError(f"{what}: OUT never leaves the {band * 1e3:.3g} mV band")
    k = int(outside[-1])
    fraction = (error[k] - band) / (error[k] - error[k + 1])
    crossing = time[k] + fraction * (time[k + 1] - time[k])
    if crossing <= start:
        raise CheckError(f"{what}: OUT is inside the band before the stimulus at {start * 1e6:.4g} us")
    return crossing - start


def settling(data: np.ndarray, final: float) -> float:
    return last_exit(data[:, 0], data[:, 1], final, SETTLE_BAND * STEP_V, STEP_AT, "settling")


def sigma(values, median: float) -> float:
    values = np.asarray(values, dtype=float).ravel()
    if values.size < 2:
        raise CheckError(f"{values.size} mismatch samples; at least 2 are needed")
    return float(np.std((values - median) * 1e3, ddof=1))


# ---- runs -------------------------------------------------------------------

def window(minimum: float, predicted: float | None) -> float:
    if predicted is None or not math.isfinite(predicted) or predicted <= 0:
        return minimum
    return max(minimum, WINDOW_RATIO * predicted)


def run_step(case: Case, folder: Path, library: str) -> dict:
    deck = step_deck(case, library, window(STEP_WINDOW, case.predicted.get("settle_us", 0) * 1e-6))
    log = run(deck, folder, "step")
    gm_in, gm_steer, final = (printed(log, name) for name in ("gm_in", "gm_steer", "final_v"))
    return {"gm_in": gm_in, "gm_steer": gm_steer,
            "settle_us": 1e6 * settling(waveform(folder / "step.txt"), final)}


def startup_window(bench_us: float, predicted_us: float | None) -> float:
    """The bench's window, or three times the prediction where that is longer, in whole us."""
    if predicted_us is None or not math.isfinite(predicted_us) or predicted_us <= 0:
        return bench_us
    return max(bench_us, float(math.ceil(STARTUP_RATIO * predicted_us)))


def startup_figures(log: str, window_us: float) -> tuple[float, dict]:
    """Worst settling time printed by the start-up bench and that of each case, in us.

    A case that reads the window has not settled, and fails the run.
    """
    found = {}
    for line in log.splitlines():
        if not line.lstrip().startswith("settle_"):
            continue
        match = re.fullmatch(rf"\s*settle_(?:(\w+)_)?us\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise CheckError(f"garbled start-up figure: {line.strip()!r}")
        name, value = match.group(1) or "", float(match.group(2))
        if name in found:
            raise CheckError(f"the log holds settle_{name + '_' if name else ''}us twice")
        if value < 0:
            raise CheckError(f"negative start-up figure: {line.strip()!r}")
        found[name] = value

    if "" not in found:
        raise CheckError("the log holds no settle_us")
    worst = found.pop("")
    if not found:
        raise CheckError("the log holds settle_us but no settle line of any case")
    unsettled = [name for name, value in found.items() if value >= window_us * (1 - 1e-6)]
    if worst >= window_us * (1 - 1e-6) or unsettled or NEVER_SETTLED in log:
        raise CheckError(f"OUT has not settled within the {window_us:g} us window"
                         + (f" ({', '.join(unsettled)})" if unsettled else ""))
    return worst, found


def run_startup(case: Case, folder: Path, library: str, bench=STARTUP) -> dict:
    bench = Path(bench)
    if not bench.is_file():
        raise CheckError(f"start-up bench not found: {bench}")
    text = bench.read_text()
    window_us = startup_window(bench_parameter(text, "window_us"), case.predicted.get("startup_us"))
    # The step case and the flag cases of defect_cmp are not compared, so they
    # are left out. So are the cases with two inputs close together: in a sized
    # case their band can lie within the static error near a tie, which the tie
    # row holds.
    deck = bench_deck(case, library, text, "start-up bench",
                      {"window_us": f"{window_us:.6g}", "flags": "0", "near": "0", "step_case": "0"})
    worst, cases = startup_figures(run(deck, folder, "startup"), window_us)
    return {"startup_us": worst, STARTUP_CASES: cases}


def run_track(case: Case, folder: Path, library: str, bench=TRACK) -> dict:
    bench = Path(bench)
    if not bench.is_file():
        raise CheckError(f"tracking bench not found: {bench}")
    log = run(bench_deck(case, library, bench.read_text(), "tracking bench"), folder, "track")
    return {"tracking_mv": printed(log, "peak_error_mv")}


def run_mismatch(case: Case, folder: Path, library: str, samples: int = MC_SAMPLES) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.cir").write_text(mismatch_circuit(case, library, samples))
    run(mismatch_deck(case, samples), folder, "mismatch")
    data = operating_values(folder / "mismatch.txt", samples)
    return {"sigma_mv": sigma(data, TRIPLE[1])}


def operating_values(path, samples: int) -> np.ndarray:
    """The outputs of one operating point written by wrdata."""
    try:
        data = spice.read_wrdata(path, samples)
    except spice.SpiceError as error:
        raise CheckError(str(error)) from None
    if data.shape[0] != 1 or not np.all(np.isfinite(data)):
        raise CheckError(f"{path}: expected one row of {samples} finite values")
    return data[0, 1:]


def run(deck: str, folder: Path, name: str) -> str:
    try:
        return spice.run(deck, folder, name=name)
    except spice.SpiceError as error:
        raise CheckError(str(error)) from None


RUNS = (("mismatch", run_mismatch, ("sigma_mv",)),
        ("step", run_step, ("gm_in", "gm_steer", "settle_us")),
        ("startup", run_startup, ("startup_us",)),
        ("track", run_track, ("tracking_mv",)))


# ---- defect_cmp -------------------------------------------------------------

def cmp_preamble(case: Case, library: str, title: str, process: str | None = None) -> list[str]:
    """Models, the comparator netlist, supply and enable of a defect_cmp deck."""
    corner = case.corner
    header = (spice.header(process, corner.temp, library) if process
              else spice.header(corner.process, corner.temp, library, corner.res, corner.cap))
    return [f"* nevsize check {case.name}  defect_cmp {title}", header.rstrip(), ".include defect_cmp.spice", "",
            f"vsup  VDD  0 {case.vdd:g}", f"ven   EN   0 {case.vdd:g}"]


def bias_lines(case: Case, suffix: str = "") -> list[str]:
    """NBIAS from a diode of median3's bias size at the case's bias current."""
    width, length = case.values["w_nbias"], case.values["l_tail"]
    return [f"xnb{suffix} NBIAS{suffix} NBIAS{suffix} 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={width:g} L={length:g}",
            f"iref{suffix} VDD NBIAS{suffix} {case.bias:.6g}"]


def cmp_sweep_deck(case: Case, library: str) -> str:
    low, high = CMP_INN - CMP_SPAN, CMP_INN + CMP_SPAN
    return "\n".join([
        *cmp_preamble(case, library, "trip sweep"), *bias_lines(case),
        f"vinp  INP  0 {CMP_INN:g}", f"vinn  INN  0 {CMP_INN:g}", f"vrefp REFP 0 {CMP_REF:g}",
        f"vrefn REFN 0 {CMP_REF:g}",
        "xdut INP INN REFP REFN OUT EN NBIAS VDD 0 defect_cmp", f"cload OUT 0 {case.load:.6g}", "",
        ".control", f"dc vinp {low:g} {high:g} {CMP_FINE:g}", "wrdata sweep.txt v(out)", ".endc", ".end"]) + "\n"


def cmp_delay_deck(case: Case, library: str, trip: float, rise_window: float, fall_window: float) -> str:
    below, above = trip - CMP_BELOW, trip + case.spec.overdrive_mv * 1e-3
    back = CMP_STEP_AT + rise_window
    stop = back + fall_window
    tmax = stop / POINTS
    return "\n".join([
        *cmp_preamble(case, library, "delay"), *bias_lines(case),
        f"vinp  INP  0 PWL(0 {below:.6g} {CMP_STEP_AT:.6g} {below:.6g} {CMP_STEP_AT + EDGE:.6g} {above:.6g} "
        f"{back:.6g} {above:.6g} {back + EDGE:.6g} {below:.6g})",
        f"vinn  INN  0 {CMP_INN:g}", f"vrefp REFP 0 {CMP_REF:g}", f"vrefn REFN 0 {CMP_REF:g}",
        "xdut INP INN REFP REFN OUT EN NBIAS VDD 0 defect_cmp", f"cload OUT 0 {case.load:.6g}", "",
        ".control", f"tran {tmax:.6g} {stop:.6g} 0 {tmax:.6g}", "wrdata delay.txt v(out)", ".endc", ".end"]) + "\n"


def crossing(scale, values, level: float, rising: bool, after: float = -math.inf) -> float:
    """Scale value at the first crossing of a level in one sense after a point, interpolated."""
    scale, values = np.asarray(scale, dtype=float), np.asarray(values, dtype=float)
    above = values > level
    steps = np.flatnonzero((above[1:] if rising else ~above[1:]) & (~above[:-1] if rising else above[:-1]))
    steps = steps[scale[steps + 1] > after]
    if not steps.size:
        raise CheckError(f"OUT never {'rises' if rising else 'falls'} through {level:.4g} V"
                         + (f" after {after:.4g}" if math.isfinite(after) else ""))
    k = int(steps[0])
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return float(scale[k] + fraction * (scale[k + 1] - scale[k]))


def edge_delays(data: np.ndarray, vdd: float, back: float) -> tuple[float, float]:
    """Rising delay after the step and falling delay after the return, from OUT."""
    time, out = data[:, 0], data[:, 1]
    if out[time < CMP_STEP_AT].max() > vdd / 2:
        raise CheckError("OUT is high before the step, so the low level is above the trip point")
    rise = crossing(time, out, vdd / 2, True, CMP_STEP_AT) - CMP_STEP_AT
    if rise > back - CMP_STEP_AT:
        raise CheckError("OUT rises only after INP has returned")
    fall = crossing(time, out, vdd / 2, False, back) - back
    return rise, fall


def run_cmp_delay(case: Case, folder: Path, library: str) -> dict:
    run(cmp_sweep_deck(case, library), folder, "sweep")
    sweep = waveform(folder / "sweep.txt")
    trip = crossing(sweep[:, 0], sweep[:, 1], case.vdd / 2, True)
    # B keeps creeping down for hundreds of us while INP is held above the
    # trip, which slows the falling edge, so the hold is three times the
    # predicted delay and never the longer window of the median3 runs.
    predicted = case.predicted.get("cmp_delay_us")
    rise_window = fall_window = max(CMP_WINDOW, 3 * predicted * 1e-6) if predicted and predicted > 0 else CMP_WINDOW
    run(cmp_delay_deck(case, library, trip, rise_window, fall_window), folder, "delay")
    rise, fall = edge_delays(waveform(folder / "delay.txt"), case.vdd, CMP_STEP_AT + rise_window)
    return {"cmp_delay_us": 1e6 * max(rise, fall), "cmp_rise_us": 1e6 * rise, "cmp_fall_us": 1e6 * fall,
            "cmp_trip_v": trip}


def cmp_mismatch_circuit(case: Case, library: str, samples: int) -> str:
    """One comparator per sample, each with its own bias diode, all on shared inputs."""
    lines = cmp_preamble(case, library, f"{samples} mismatch samples", f"{case.corner.process}_mm")
    lines += [f"vinp  INP  0 {CMP_INN:g}", f"vinn  INN  0 {CMP_INN:g}", f"vrefp REFP 0 {CMP_REF:g}",
              f"vrefn REFN 0 {CMP_REF:g}"]
    for k in range(samples):
        lines += bias_lines(case, str(k))
        lines.append(f"xdut{k} INP INN REFP REFN OUT{k} EN NBIAS{k} VDD 0 defect_cmp")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def cmp_mismatch_deck(case: Case, samples: int) -> str:
    """Seeded as the median3 samples are, then swept up through the trip point.

    One direction is enough: the hold's hysteresis shifts every sample alike
    and leaves the spread alone, and the sweep back took half of the check's
    comparator time.
    """
    outputs = " ".join(f"v(out{k})" for k in range(samples))
    low, high = CMP_INN - CMP_MC_SPAN, CMP_INN + CMP_MC_SPAN
    return (f"* nevsize check {case.name}  defect_cmp mismatch, seed {case.seed}\n"
            ".control\n"
            f"setseed {case.seed}\n"
            "source circuit.cir\n"
            f"dc vinp {low:g} {high:g} {CMP_COARSE:g}\n"
            f"wrdata up.txt {outputs}\n"
            ".endc\n"
            ".end\n")


def sample_trips(up: np.ndarray, vdd: float) -> np.ndarray:
    """Trip point of each sample, where OUT rises through half the supply, in V."""
    return np.array([crossing(up[:, 0], up[:, k], vdd / 2, True) for k in range(1, up.shape[1])])


def run_cmp_mismatch(case: Case, folder: Path, library: str, samples: int = MC_SAMPLES) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "circuit.cir").write_text(cmp_mismatch_circuit(case, library, samples))
    run(cmp_mismatch_deck(case, samples), folder, "mismatch")
    return {"cmp_sigma_mv": sigma(sample_trips(waveform(folder / "up.txt", samples), case.vdd), CMP_INN)}


CMP_RUNS = (("cmp_mismatch", run_cmp_mismatch, ("cmp_sigma_mv",)),
            ("cmp_delay", run_cmp_delay, ("cmp_delay_us",)))


# ---- comparison -------------------------------------------------------------

@dataclass
class Row:
    case: str
    quantity: str
    predicted: float | None = None
    simulated: float | None = None
    failure: str = ""
    detail: dict = field(default_factory=dict)

    @property
    def ratio(self) -> float | None:
        if self.failure:
            return None
        return ratio(self.predicted, self.simulated)

    @property
    def within(self) -> bool:
        return not self.failure and within(self.predicted, self.simulated)


def ratio(predicted: float, simulated: float) -> float:
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        raise CheckError("a value that is not finite has no ratio")
    if simulated <= 0 or predicted <= 0:
        raise CheckError(f"predicted {predicted:.4g} and simulated {simulated:.4g} must both be positive")
    return predicted / simulated


def within(predicted: float, simulated: float, tolerance: float = TOLERANCE) -> bool:
    """The prediction agrees when it lies within the tolerance of the simulated value."""
    return abs(ratio(predicted, simulated) - 1.0) <= tolerance


def share(rows: list[Row]) -> float:
    if not rows:
        raise CheckError("no quantity was compared")
    return sum(row.within for row in rows) / len(rows)


def shares(rows: list[Row]) -> dict[str, tuple[int, int]]:
    """Rows within the tolerance and rows in all, for each quantity."""
    return {quantity: (sum(row.within for row in rows if row.quantity == quantity),
                       sum(row.quantity == quantity for row in rows))
            for quantity in QUANTITIES}


def quantity_passes(inside: int, total: int, limit: float = SHARE) -> bool:
    return total > 0 and inside / total >= limit


def passes(rows: list[Row], limit: float = SHARE) -> bool:
    """Every row was checked, and each quantity on its own reaches the share.

    A pooled share would let one quantity be wrong in every case while the
    others carry the total above the limit.
    """
    if any(row.failure for row in rows):
        return False
    return all(quantity_passes(inside, total, limit) for inside, total in shares(rows).values())


def predicted_startup(predicted: dict, cases: dict) -> float | None:
    """Worst predicted start-up over the cases that the bench ran, or the predicted worst of all."""
    each = [predicted.get(f"startup_{name}_us") for name in cases]
    if cases and all(value is not None for value in each):
        return max(each)
    return predicted.get("startup_us")


def compare(case: Case, simulated: dict, failures: dict) -> list[Row]:
    rows = []
    for quantity in QUANTITIES:
        if quantity in COMPARATOR and not case.comparator:
            continue
        row = Row(case.name, quantity, case.predicted.get(quantity))
        if quantity == "startup_us":
            row.predicted = predicted_startup(case.predicted, simulated.get(STARTUP_CASES, {}))
        if quantity in failures:
            row.failure = failures[quantity]
        elif quantity not in simulated:
            row.failure = "no simulated value"
        else:
            row.simulated = simulated[quantity] * SCALES[quantity]
            if quantity == "startup_us":
                row.detail = {name: (case.predicted.get(f"startup_{name}_us"), value)
                              for name, value in simulated.get(STARTUP_CASES, {}).items()}
            try:
                row.ratio
            except CheckError as error:
                row.failure = str(error)
        rows.append(row)
    return rows


# ---- report -----------------------------------------------------------------

def table(rows: list[Row]) -> str:
    width = max([len("case")] + [len(row.case) for row in rows])
    lines = [f"{'case':<{width}}  {'quantity':<10}  {'predicted':>12}  {'simulated':>12}  {'ratio':>6}  within 25 %"]
    for row in rows:
        unit = UNITS[row.quantity]
        predicted = f"{row.predicted:.4g} {unit}" if row.predicted is not None else "-"
        simulated = f"{row.simulated:.4g} {unit}" if row.simulated is not None else "-"
        if row.failure:
            lines.append(f"{row.case:<{width}}  {row.quantity:<10}  {predicted:>12}  {simulated:>12}  "
                         f"{'-':>6}  FAILED: {row.failure}")
        else:
            lines.append(f"{row.case:<{width}}  {row.quantity:<10}  {predicted:>12}  {simulated:>12}  "
                         f"{row.ratio:6.3f}  {'yes' if row.within else 'no'}")
    return "\n".join(lines)


def share_lines(rows: list[Row], limit: float = SHARE) -> list[str]:
    width = max(len(quantity) for quantity in QUANTITIES)
    lines = []
    for quantity, (inside, total) in shares(rows).items():
        verdict = "pass" if quantity_passes(inside, total, limit) else "FAIL"
        if total:
            lines.append(f"share:{quantity:<{width}}  {inside:>3} of {total:<3} "
                         f"({100 * inside / total:5.1f} %)  {verdict}")
        else:
            lines.append(f"share:{quantity:<{width}}  no cases            {verdict}")
    return lines


def miss_lines(rows: list[Row]) -> list[str]:
    return [f"miss:cases:{row.case}:{row.quantity}  predicted {row.predicted:.4g} {UNITS[row.quantity]}, "
            f"simulated {row.simulated:.4g} {UNITS[row.quantity]}, ratio {row.ratio:.3f}"
            for row in rows if not row.within and not row.failure]


def failure_lines(rows: list[Row]) -> list[str]:
    return [f"failed:cases:{row.case}:{row.quantity}  {row.failure}" for row in rows if row.failure]


def summary(rows: list[Row], limit: float = SHARE) -> str:
    lines = [f"nevsize check: each quantity needs {100 * limit:.0f} % of its cases within {100 * TOLERANCE:.0f} %"]
    lines += [f"nevsize check: {line}" for line in share_lines(rows, limit)]
    missed, failed = miss_lines(rows), failure_lines(rows)
    lines.append(f"nevsize check: {len(missed)} misses" + (":" if missed else ""))
    lines += [f"  {line}" for line in missed]
    if failed:
        lines.append(f"nevsize check: {len(failed)} quantities could not be checked:")
        lines += [f"  {line}" for line in failed]
    lines.append("nevsize check: " + ("PASS" if passes(rows, limit) else "FAIL"))
    return "\n".join(lines)


def markdown(rows: list[Row], cases: int, limit: float = SHARE) -> str:
    """Shares, comparison table, misses and verdict of one run as a short document."""
    lines = ["# Prediction check of median3", "",
             f"Written by `nevsize check` from {cases} case files on {revision()}. Each predicted quantity "
             f"passes when at "
             f"least {100 * limit:.0f} % of its cases agree with ngspice within {100 * TOLERANCE:.0f} %, and the check "
             "passes when every quantity passes and every row could be checked.", "",
             "## Shares", "",
             "The share of each quantity is counted over its own cases.", "",
             "| quantity | within | cases | share | result |", "|---|---|---|---|---|"]
    for quantity, (inside, total) in shares(rows).items():
        share_text = f"{100 * inside / total:.1f} %" if total else "-"
        lines.append(f"| {quantity} | {inside} | {total} | {share_text} | "
                     f"{'pass' if quantity_passes(inside, total, limit) else 'FAIL'} |")

    lines += ["", "## Comparison", "",
              "Predicted and simulated values are given in the unit of each quantity, and the ratio is "
              "predicted over simulated.", "",
              "| case | quantity | predicted | simulated | unit | ratio | within |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        predicted = f"{row.predicted:.4g}" if row.predicted is not None else "-"
        simulated = f"{row.simulated:.4g}" if row.simulated is not None else "-"
        if row.failure:
            verdict = f"failed: {row.failure}".replace("|", "/")
            lines.append(f"| {row.case} | {row.quantity} | {predicted} | {simulated} | {UNITS[row.quantity]} "
                         f"| - | {verdict} |")
        else:
            lines.append(f"| {row.case} | {row.quantity} | {predicted} | {simulated} | {UNITS[row.quantity]} "
                         f"| {row.ratio:.3f} | {'yes' if row.within else 'no'} |")

    lines += startup_table(rows)

    missed, failed = miss_lines(rows), failure_lines(rows)
    lines += ["", "## Misses", ""]
    lines += [f"- `{line}`" for line in missed] if missed else ["No case is outside the tolerance."]
    if failed:
        lines += ["", "## Rows not checked", ""]
        lines += [f"- `{line}`" for line in failed]
    lines += ["", "## Verdict", "", "PASS" if passes(rows, limit) else "FAIL", ""]
    return "\n".join(lines)


def startup_table(rows: list[Row]) -> list[str]:
    """Settling of each case of the start-up bench, predicted over simulated."""
    detailed = [row for row in rows if row.quantity == "startup_us" and row.detail]
    if not detailed:
        return []
    names = list(dict.fromkeys(name for row in detailed for name in row.detail))
    lines = ["", "## Start-up cases", "",
             "The settling time of each case of the start-up bench is given in us as predicted / simulated. "
             "The startup_us row compares the worst predicted case with the worst simulated case.",
             "", "| case | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    shown = lambda value: f"{value:.4g}" if value is not None else "-"
    for row in detailed:
        cells = [" / ".join(map(shown, row.detail.get(name, (None, None)))) for name in names]
        lines.append(f"| {row.case} | " + " | ".join(cells) + " |")
    return lines


# ---- nevsize check ----------------------------------------------------------

def simulate(cases: list[Case], raw, work, workers: int, library: str, comparator_raw=CMP_RAW) -> list[Row]:
    """Every run of every case, longest first, one ngspice thread per run."""
    raw = Path(raw)
    if not raw.is_file():
        raise CheckError(f"netlist not found: {raw} (written by 'make netlists')")
    text = raw.read_text()
    comparator_raw = Path(comparator_raw)
    comparator_text = comparator_raw.read_text() if comparator_raw.is_file() else None

    simulated = {case.name: {} for case in cases}
    failures = {case.name: {} for case in cases}
    jobs = []
    for case in cases:
        folder = Path(work) / case.name
        try:
            netlist_text = netlist.numeric(text, case.values, str(raw))
        except netlist.NetlistError as error:
            for quantity in QUANTITIES:
                failures[case.name][quantity] = str(error)
            continue
        for name, function, quantities in RUNS:
            (folder / name).mkdir(parents=True, exist_ok=True)
            (folder / name / "median3.spice").write_text(netlist_text)
            jobs.append((case, name, function, quantities, folder / name))
        if not case.comparator:
            continue
        if comparator_text is None:
            for quantity in COMPARATOR:
                failures[case.name][quantity] = f"netlist not found: {comparator_raw}"
            continue
        try:
            comparator_netlist = netlist.numeric(comparator_text, case.comparator, str(comparator_raw))
        except netlist.NetlistError as error:
            for quantity in COMPARATOR:
                failures[case.name][quantity] = str(error)
            continue
        for name, function, quantities in CMP_RUNS:
            (folder / name).mkdir(parents=True, exist_ok=True)
            (folder / name / "defect_cmp.spice").write_text(comparator_netlist)
            jobs.append((case, name, function, quantities, folder / name))
        (folder / "startup" / "defect_cmp.spice").write_text(comparator_netlist)
    order = [run[0] for run in RUNS + CMP_RUNS]
    jobs.sort(key=lambda job: order.index(job[1]))

    def one(job):
        case, name, function, quantities, folder = job
        try:
            return job, function(case, folder, library), None
        except CheckError as error:
            return job, None, f"{name} run: {error}"

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for job, measured, failure in pool.map(one, jobs):
            case, _, _, quantities, _ = job
            if failure:
                for quantity in quantities:
                    failures[case.name][quantity] = failure
            else:
                simulated[case.name].update(measured)

    rows = []
    for case in cases:
        rows += compare(case, simulated[case.name], failures[case.name])
    return rows


def run_check(arguments=(), workers: int = 2, raw=RAW, work=None, out=None, report=None,
              limits=corners.LIMITS, comparator_raw=CMP_RAW) -> bool:
    out = out or sys.stdout
    if workers < 1:
        raise CheckError("at least one worker is needed")
    paths = case_files(list(arguments))
    names = [Path(path).stem for path in paths]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CheckError(f"case {repeated[0]} is named twice")
    if not Path(raw).is_file():
        raise CheckError(f"netlist not found: {raw} (written by 'make netlists')")
    library = str(kit.kit().model_library)
    corners.read(limits)
    created = work is None
    work = Path(work) if work else Path(tempfile.mkdtemp(prefix="nevsize-check-"))
    print(f"nevsize check: {len(paths)} cases, {workers} workers, runs in {work}", file=out, flush=True)

    # A folder made here and left empty is removed, also when a run raises.
    try:
        cases, rows = size_cases(paths, workers, limits)
        rows += simulate(cases, raw, work, workers, library, comparator_raw) if cases else []
    finally:
        if created and work.is_dir() and not any(work.iterdir()):
            work.rmdir()
            print(f"nevsize check: nothing was simulated, {work} removed", file=out, flush=True)

    order = {Path(path).stem: k for k, path in enumerate(paths)}
    rows.sort(key=lambda row: (order.get(row.case, len(order)), QUANTITIES.index(row.quantity)))
    print(table(rows), file=out)
    print(summary(rows), file=out, flush=True)
    if report:
        report = Path(report)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(markdown(rows, len(paths)))
        print(f"nevsize check: wrote {report}", file=out, flush=True)
    return passes(rows)
