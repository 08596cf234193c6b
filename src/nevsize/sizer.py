# -----------------------------------------------------------------------------
# sizer.py  equation sizer of median3
# -----------------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass, fields
from itertools import product
from pathlib import Path

from . import comparator, corners, fit, kit, params, predict, resistor, tables
from .revision import revision


class SizeError(Exception):
    pass


# ---- specification ----------------------------------------------------------

@dataclass(frozen=True)
class Spec:
    vdd_v: float
    ibias_na: float
    load_ff: float
    input_low_v: float
    input_high_v: float
    supply_na: float
    comparator_na: float
    static_error_mv: float
    static_sigma_mv: float
    tracking_error_mv: float
    startup_us: float = 100.0
    overshoot_pct: float = 20.0
    tie_error_mv: float = 10.0
    cmp_delay_us: float = 20.0
    cmp_offset_mv: float = 15.0
    cmp_threshold_mv: float = 30.0
    threshold_mv: float = 300.0
    overdrive_mv: float = 10.0
    source: str = "<spec>"


SPEC_KEYS   = ("vdd_v", "ibias_na", "load_ff", "input_low_v", "input_high_v")
LIMIT_KEYS  = ("supply_na", "comparator_na", "static_error_mv", "static_sigma_mv", "tracking_error_mv")
OPTIONAL    = ("startup_us", "overshoot_pct", "tie_error_mv", "cmp_delay_us", "cmp_offset_mv", "cmp_threshold_mv")
SPEC_OPTIONAL = ("threshold_mv", "overdrive_mv")
DEFAULT_SPEC = "spec/default.toml"


def parse_spec(text: str, source: str = "<spec>") -> Spec:
    try:
        content = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{source}: garbled specification ({error})") from None

    for section in content:
        if section not in ("spec", "limits"):
            raise SizeError(f"{source}: unknown section [{section}]")
    values = {}
    for section, required, optional in (("spec", SPEC_KEYS, SPEC_OPTIONAL), ("limits", LIMIT_KEYS, OPTIONAL)):
        table = content.get(section)
        if not isinstance(table, dict):
            raise SizeError(f"{source}: section [{section}] missing")
        for key in table:
            if key not in required and key not in optional:
                raise SizeError(f"{source}: unknown key {section}.{key}")
        for key in required:
            if key not in table:
                raise SizeError(f"{source}: key {section}.{key} missing")
        for key, value in table.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizeError(f"{source}: key {section}.{key} is not a number ({value!r})")
            if value <= 0 and key != "comparator_na":
                raise SizeError(f"{source}: key {section}.{key} must be positive ({value!r})")
            values[key] = float(value)

    spec = Spec(**values, source=source)
    if not spec.input_low_v < spec.input_high_v < spec.vdd_v:
        raise SizeError(f"{source}: key spec.input_high_v must lie between input_low_v and vdd_v")
    if spec.comparator_na < 0 or spec.comparator_na >= spec.supply_na:
        raise SizeError(f"{source}: key limits.comparator_na must be below limits.supply_na")
    if spec.overdrive_mv >= spec.threshold_mv:
        raise SizeError(f"{source}: key spec.overdrive_mv must be below spec.threshold_mv")
    return spec


def read_spec(path: str | Path) -> Spec:
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"specification not found: {path}")
    return parse_spec(path.read_text(), str(path))


# ---- fixed sizes ------------------------------------------------------------

# Devices the search does not move. They keep the hand sizes, so that the
# median cell layout is drawn as before. The start-up boost keeps the sizes
# of its schematic, but for the feed, which is sized last.
FIXED = {
    "l_in": 0.5,
    "w_load": 2.0, "l_load": 2.0,
    "w_bleed": 2.0, "l_bleed": 16.0,
    "w_clamp": 0.42, "l_clamp": 4.0,
    "w_steer": 4.0, "l_steer": 1.0,
    "l_tail": 4.0, "w_nbias": 10.0,
    "w_cstack": 6.0, "l_cstack": 1.0, "w_csink": 1.0,
    "w_switch": 1.0, "l_switch": 0.5,
    "l_mirror": 20.0, "w_mcas": 1.0, "l_mcas": 1.0,
    "w_sense": 4.0, "l_sense": 2.0, "w_acas": 4.0, "l_acas": 1.0, "w_atail": 4.0, "l_atail": 8.0,
    "w_unit": 1.0, "l_unit": 4.0, "w_nu": 2.0, "w_nug": 3.0, "l_pe": 1.0, "l_ng": 4.0,
    "l_copy": 0.5, "l_leak": 20.0,
    "l_out": 0.5, "w_ngo": 8.0, "l_lim": 1.0, "w_feed": 3.0, "w_nlim": 20.0, "l_nlim": 1.0,
    "w_timer": 5.0, "w_tsink": 0.8, "w_kick_n": 8.5, "w_kick_p": 5.0,
    "l_vlim": 2.0, "l_mlim": 4.0, "w_idle": 2.0, "w_dump": 8.0,
}
BOOST = (("start-up boost: sense pairs and tails", ("w_sense", "l_sense", "w_acas", "l_acas", "w_atail", "l_atail")),
         ("start-up boost: sense mirrors and comparators", ("w_unit", "l_unit", "w_nu", "w_nug", "l_pe", "l_ng",
                                                            "l_copy", "l_leak")),
         ("start-up boost: assist outputs and limits", ("l_out", "w_ngo", "l_lim", "w_feed", "w_nlim", "l_nlim")),
         ("start-up boost: timer and wake-up kicks (MIM sides)", ("w_timer", "w_tsink", "w_kick_n", "w_kick_p")),
         ("start-up boost: arrival detector", ("l_vlim", "l_mlim", "w_idle", "w_dump")))
ORDER = ("w_in", "l_in", "w_load", "l_load", "w_bleed", "l_bleed", "w_clamp", "l_clamp", "w_steer", "l_steer",
         "w_ptail", "w_stail", "l_tail", "w_nbias", "w_pbleed", "w_cstack", "l_cstack", "w_csink",
         "w_switch", "l_switch", "w_mirror", "l_mirror", "w_mcas", "l_mcas", "w_comp", "l_comp",
         *(name for _, names in BOOST for name in names))
GROUPS = (("preamplifier", ("w_in", "l_in", "w_load", "l_load", "w_bleed", "l_bleed", "w_clamp", "l_clamp")),
          ("current-steering pair", ("w_steer", "l_steer")),
          ("tails and bias", ("w_ptail", "w_stail", "l_tail", "w_nbias", "w_pbleed", "w_cstack", "l_cstack",
                              "w_csink")),
          ("enable switches", ("w_switch", "l_switch")),
          ("summing mirrors, self-cascoded", ("w_mirror", "l_mirror", "w_mcas", "l_mcas")),
          ("output compensation (MIM)", ("w_comp", "l_comp"))) + BOOST
MIM_PARAMETERS = ("w_comp", "l_comp", "w_timer", "w_kick_n", "w_kick_p")

# ---- search -----------------------------------------------------------------

INPUT_WIDTHS  = (5.0, 10.0, 15.0, 20.0, 25.0, 30.0, 40.0, 50.0)
STEER_NA      = (8.0, 9.0, 10.0, 11.0)
GAINS         = (2.5, 3.0)
MIM_SIDES     = (20.0, 22.0, 24.0, 27.0)
MIRROR_WIDTHS = (1.0, 1.5, 2.0)
POLE_MARGINS  = (1.6, 2.0)
INPUT_STARTS  = (15.0, 20.0, 30.0)
PRE_RATIO     = 4.0 / 3.0
DYNAMIC_CHECKS = 8
SCREENED       = 60
WIDTH_STEP    = 0.05

# Design margins: 3 sigma at 80 % of the Monte Carlo limit leaves room for the
# mean and for the spread of a 40-sample estimate (about 11 % of sigma), the
# tail keeps 4 UT plus 50 mV at the low input at ss_cold, and the hand-over
# error is held to 80 % of the tracking limit, because the loop model read
# 4 % to 12 % below the tracking bench on the first sized point.
SIGMA_SHARE    = 0.8
TRACK_SHARE    = 0.8
# widest feed of the up-assist limit tried
FEED_WIDEST    = 20.0
# Both further poles at 2.5 times the loop bandwidth of a triple tie is a
# first sieve; the step screen of the loop model decides.
POLE_RATIO     = 2.5
HEADROOM_EXTRA = 0.05
# Rows of the median cell column must fit beside the input quad (layout/median_cell.tcl).
COLUMN_SPACE   = 21.5
# Every corner of the limits file is searched and checked. The conditions
# below name tt and ss_cold, so the file must hold both.
NAMED_CORNERS  = ("tt", "ss_cold")


@dataclass
class Condition:
    name: str
    value: float
    limit: float
    unit: str
    kind: str = "max"

    @property
    def margin(self) -> float:
        """Positive when met: how far the value is inside its limit, as a fraction of the limit."""
        if self.kind == "max":
            return (self.limit - self.value) / abs(self.limit)
        return (self.value - self.limit) / abs(self.limit)

    @property
    def met(self) -> bool:
        return self.margin >= -1e-9


def rounded_width(value: float) -> float:
    return round(max(value, 0.42) / WIDTH_STEP) * WIDTH_STEP


def check_kit(values: dict) -> None:
    """Every width and length inside the kit's model range."""
    for name, value in values.items():
        if name in MIM_PARAMETERS:
            device = kit.device("sky130_fd_pr__cap_mim_m3_1")
        else:
            device = kit.device("sky130_fd_pr__nfet_g5v0d10v5")
        low, high = (device.w_min, device.w_max) if name.startswith("w") else (device.l_min, device.l_max)
        if not low <= value <= high:
            raise SizeError(f"{name} = {value:g} um is outside {low:g} to {high:g} um for {device.name}")


def corner_set(limits=corners.LIMITS) -> dict[str, corners.Corner]:
    found = corners.read(limits)
    missing = [name for name in NAMED_CORNERS if name not in found]
    if missing:
        raise SizeError(f"{limits}: no corner {missing[0]}, which the sizing conditions name")
    return found


def headroom(values: dict, spec: Spec, source: predict.Data, cold: corners.Corner | None = None,
             op: predict.Point | None = None) -> float:
    """Tail VDS left at the low input at ss_cold."""
    where = cold or corner_set()["ss_cold"]
    table = source.table(predict.NFET, where.process)
    op = op or predict.operating_point(values, spec.ibias_na * 1e-9, spec.load_ff * 1e-15, where,
                                       corners.supply(where, spec.vdd_v), source, boost=False)
    common = spec.input_low_v - 0.6
    for _ in range(4):
        vgs = predict.gate_voltage(table, op.currents["pre"] / 2, values["w_in"], values["l_in"], 1.0,
                                   max(common, 0.0), where.temp, 2)
        common = spec.input_low_v - vgs
    return common


def output_swing(op: predict.Point, values: dict) -> tuple[float, float]:
    """Lowest and highest OUT at which both self-cascoded output legs keep 4 UT across the upper device.

    The lower device of a self-cascode in weak inversion takes n UT ln(1 + S2/S1)
    of the swing, with S the W/L of each device.
    """
    ratio = (values["w_mcas"] / values["l_mcas"]) / (values["w_mirror"] / values["l_mirror"])
    lower_p = op.slopes["mirror_p"] * op.thermal * math.log(1 + ratio)
    lower_n = op.slopes["mirror_n"] * op.thermal * math.log(1 + ratio)
    return lower_n + 4 * op.thermal, op.vdd - lower_p - 4 * op.thermal


def steady(values: dict, spec: Spec, source: predict.Data, where: dict) -> bool:
    """Step overshoot within its limit at every corner, from the loop model alone."""
    for corner in where.values():
        op = predict.operating_point(values, spec.ibias_na * 1e-9, spec.load_ff * 1e-15, corner,
                                     corners.supply(corner, spec.vdd_v), source, boost=False)
        if predict.step_overshoot(predict.Loop(op)) > spec.overshoot_pct:
            return False
    return True


def slew_estimate(op: predict.Point, spec: Spec) -> float:
    """Time for the boost to slew OUT from 0 V to the median of the cold start-up case.

    The up assist is given seven eighths of what supply_na leaves above
    median3, the sense tails, NU and E on the plateau (copies taken one to
    one) and the starved pull-up, because the feed draws the eighth. Three
    cells and the assist carry OUT to the low input, and one cell against
    two with the assist carry it on to the median. It ranks the candidates,
    and the start-up model decides.
    """
    levels, out = predict.STARTUP_CASES["c3"]
    low, median = min(levels), sorted(levels)[1]
    plateau = op.currents["supply"] + op.currents["starve"] + 9 * op.currents["sense"]
    assist = max(7 / 8 * (spec.supply_na * 1e-9 - plateau), 1e-12)
    steer = op.currents["steer"]
    return op.capacitances["output"] * ((low - out) / (3 * steer + assist) + (median - low) / (steer + assist))


def points_of(values: dict, spec: Spec, source: predict.Data, where: dict, boost: bool = False) -> dict:
    """Operating points at every corner, without the start-up boost unless asked."""
    return {name: predict.operating_point(values, spec.ibias_na * 1e-9, spec.load_ff * 1e-15, corner,
                                          corners.supply(corner, spec.vdd_v), source, boost=boost)
            for name, corner in where.items()}


def feed_width(values: dict, spec: Spec, source: predict.Data, where: dict) -> float:
    """Widest feed of the up-assist limit, in width steps, whose boost supply stays within supply_na.

    The plateau of the boost in closed form gives the first width, and the
    start-up model at every corner, over the cases that can set the supply
    peak, then moves it a step at a time, so the width returned is the
    widest that the start-up model passes. When even the narrowest misses,
    the narrowest is returned and the miss reported.
    """
    limit = spec.supply_na * 1e-9 * (1 + 1e-9)

    def plateau(step):
        return max(map(predict.boost_peak, points_of(dict(values, w_feed=step * WIDTH_STEP), spec, source,
                                                     where, boost=True).values()))

    # The full predictions of the candidate check every case afterwards.
    def transient(step):
        return max(predict.startup(predict.Loop(op), op, predict.SUPPLY_CASES)["boost_supply"]
                   for op in points_of(dict(values, w_feed=step * WIDTH_STEP), spec, source, where,
                                       boost=True).values())

    narrowest = math.ceil(kit.device("sky130_fd_pr__nfet_g5v0d10v5").w_min / WIDTH_STEP - 1e-9)
    widest = round(FEED_WIDEST / WIDTH_STEP)
    low, high = narrowest, widest
    while low < high:
        middle = (low + high + 1) // 2
        if plateau(middle) <= limit:
            low = middle
        else:
            high = middle - 1
    step = low
    while step > narrowest and transient(step) > limit:
        step -= 1
    while step < widest and transient(step + 1) <= limit:
        step += 1
    return round(step * WIDTH_STEP, 6)


def candidate(spec: Spec, source: predict.Data, steer: float, gain: float, side: float, mirror: float,
              input_width: float, margin: float = POLE_MARGINS[0], cold: corners.Corner | None = None) -> dict | None:
    """Sizes for one point of the search, from the currents and the gain asked for.

    The input pair starts at input_width and widens along INPUT_WIDTHS while
    the preamplifier tail that the pole condition asks for leaves the tail
    too little headroom at the low input.
    """
    needed = 4 * fit.thermal_voltage(-40.0) + HEADROOM_EXTRA
    widths = [width for width in INPUT_WIDTHS if width >= input_width] or [input_width]
    for width in widths:
        values = preamplifier_sizes(spec, source, steer, gain, side, mirror, width, margin)
        if values is None:
            return None
        try:
            room = headroom(values, spec, source, cold)
        except (predict.PredictError, tables.TableError):
            return None
        if room >= needed:
            break
    return values


def preamplifier_sizes(spec: Spec, source: predict.Data, steer: float, gain: float, side: float, mirror: float,
                       input_width: float, margin: float) -> dict | None:
    """Tails and bleed for the gain asked for, with the preamplifier pole condition met at tt."""
    ibias = spec.ibias_na * 1e-9
    values = dict(FIXED, w_in=input_width, w_mirror=mirror, w_comp=side, l_comp=side)
    values["w_stail"] = rounded_width(values["w_nbias"] * steer / ibias)
    values["w_ptail"] = rounded_width(values["w_stail"] * PRE_RATIO)
    values["w_pbleed"] = rounded_width(values["w_nbias"] * 0.2)

    # The bleed is set for the gain at tt, then the pole condition of the
    # preamplifier is checked with that Cpre and raised if needed.
    for _ in range(3):
        try:
            op = predict.operating_point(values, ibias, spec.load_ff * 1e-15, "tt",
                                         spec.vdd_v, source, boost=False)
        except (predict.PredictError, tables.TableError):
            return None
        needed = 6 * gain ** 2 * op.capacitances["preamplifier"] / op.capacitances["output"] * margin
        pre = max(PRE_RATIO, needed) * op.currents["steer"]
        values["w_ptail"] = rounded_width(values["w_ptail"] * pre / op.currents["pre"])
        load_gm = op.gm["in"] * pre / op.currents["pre"] / gain - 2 * op.gm["clamp"]
        load = load_gm * op.slopes["load"] * op.thermal
        bleed = pre / 2 - load
        if bleed <= 0.05 * pre:
            return None
        values["w_pbleed"] = rounded_width(values["w_pbleed"] * bleed / op.currents["bleed"])
    return {name: values[name] for name in ORDER}


def evaluate(values: dict, spec: Spec, source: predict.Data, dynamic: bool = False,
             where: dict | None = None, points: dict | None = None) -> list[Condition]:
    """Conditions of the design at its worst corner, in the order of the report.

    The dynamic conditions, start-up with its boost supply among them, come
    from the full predictions at every corner.
    """
    where = where or corner_set()
    points = points or points_of(values, spec, source, where)
    tt = points["tt"]

    def worst(function):
        return max(function(op) for op in points.values())

    conditions = [
        Condition("supply (median3 with IBIAS)", worst(lambda op: op.currents["supply"]) * 1e9,
                  spec.supply_na - spec.comparator_na, "nA"),
        Condition("preamplifier pole, Ipre/Is over 6A²Cpre/CL",
                  min(op.currents["pre"] / op.currents["steer"]
                      / (6 * op.gain ** 2 * op.capacitances["preamplifier"] / op.capacitances["output"])
                      for op in points.values()), 1.0, "", "min"),
        Condition("mirror pole, Cm over CL/(3A)",
                  worst(lambda op: op.capacitances["summing_p"] / (op.capacitances["output"] / (3 * op.gain))),
                  1.0, ""),
        Condition("lowest pole over the loop bandwidth at a triple tie",
                  min(min(pole["preamplifier"], pole["summing_p"], pole["summing_n"]) / pole["unity"]
                      for pole in map(predict.poles, points.values())), POLE_RATIO, "", "min"),
        Condition("mismatch, 3 sigma at tt", 3 * predict.sigma(tt) * 1e3,
                  SIGMA_SHARE * spec.static_sigma_mv, "mV"),
        Condition("mirror gain error share of sigma",
                  tt.sigma_terms["summing mirrors"] / predict.sigma(tt), 0.75, ""),
        Condition("tail headroom at the low input, ss_cold",
                  headroom(values, spec, source, where["ss_cold"], points["ss_cold"]) * 1e3,
                  (4 * fit.thermal_voltage(-40.0) + HEADROOM_EXTRA) * 1e3, "mV", "min"),
        Condition("output swing to the high input, ss_cold", output_swing(points["ss_cold"], values)[1],
                  spec.input_high_v, "V", "min"),
        Condition("output swing to the low input, ss_cold", output_swing(points["ss_cold"], values)[0],
                  spec.input_low_v, "V"),
        Condition("tail and steering column beside the input quad",
                  values["w_switch"] + max(values["w_ptail"], values["w_stail"]) + values["w_steer"],
                  min(COLUMN_SPACE, values["w_in"] - 3.5), "um"),
    ]
    if dynamic:
        predicted = {name: predict.predict(values, spec, corner, source, tracking=False)
                     for name, corner in where.items()}
        conditions.append(Condition("start-up boost supply, largest 1 us average, worst corner",
                                    max(figures["boost_supply_na"] for figures in predicted.values()),
                                    spec.supply_na, "nA"))
        for name, figures in predicted.items():
            conditions += [
                Condition(f"static error, {name}", figures["static_error_mv"], spec.static_error_mv, "mV"),
                Condition(f"step overshoot, {name}", figures["overshoot_pct"], spec.overshoot_pct, "%"),
                Condition(f"start-up, {name}", figures["startup_us"], spec.startup_us, "us"),
                Condition(f"tie error (stretch), {name}", figures["tie_error_mv"], spec.tie_error_mv, "mV"),
            ]
            conditions.append(Condition(f"tracking error at a hand-over, {name}", figures["handover_error_mv"],
                                        TRACK_SHARE * spec.tracking_error_mv, "mV"))
    return conditions


HARD = ("supply", "preamplifier pole", "mirror pole", "lowest pole", "mismatch", "tail headroom", "output swing",
        "tail and")


def hard(conditions) -> list[Condition]:
    return [condition for condition in conditions if condition.name.startswith(HARD)]


def score(conditions, estimate: float) -> tuple:
    missed = sum(-condition.margin for condition in hard(conditions) if not condition.met)
    supply = conditions[0].value
    return (round(missed, 6), estimate, supply)


@dataclass
class Result:
    values: dict
    conditions: list
    figures: dict
    spec: Spec
    candidates: int


def size_comparator(spec: Spec, values: dict, folder: str = "tables", log=None, limits=corners.LIMITS):
    """defect_cmp on the NBIAS diode of a sized median3."""
    try:
        source = predict.data(folder)
        resistors = resistor.read(str(Path(folder) / Path(resistor.OUTPUT).name))
        return comparator.size(spec, source, corner_set(limits), (values["w_nbias"], values["l_tail"]), resistors,
                               log)
    except (fit.FitError, tables.TableError, resistor.ResistorError, comparator.ComparatorError) as error:
        raise SizeError(f"defect_cmp: {error}") from None


def size(spec: Spec, folder: str = "tables", fit_file: str = "", log=None, limits=corners.LIMITS) -> Result:
    try:
        source = predict.data(folder, fit_file)
    except (fit.FitError, tables.TableError) as error:
        raise SizeError(str(error)) from None
    where = corner_set(limits)

    # closed-form search
    ranked = []
    for steer, gain, side, mirror, margin, input_width in product(STEER_NA, GAINS, MIM_SIDES, MIRROR_WIDTHS,
                                                                  POLE_MARGINS, INPUT_STARTS):
        values = candidate(spec, source, steer * 1e-9 * spec.ibias_na / 20.0, gain, side, mirror, input_width,
                           margin, where["ss_cold"])
        if values is None:
            continue
        try:
            check_kit(values)
            points = points_of(values, spec, source, where)
            conditions = evaluate(values, spec, source, where=where, points=points)
        except (SizeError, predict.PredictError, tables.TableError):
            continue
        ranked.append((score(conditions, max(slew_estimate(op, spec) for op in points.values())), values))
    if not ranked:
        raise SizeError("no candidate design could be evaluated; the tables do not cover the specification")
    ranked.sort(key=lambda item: item[0])

    # Dynamic check of the best few that pass a step screen at every corner,
    # each with its feed sized first: the first that misses no binding
    # condition wins, otherwise the one that misses least.
    chosen, checked = None, 0
    for _, values in ranked[:SCREENED]:
        if checked == DYNAMIC_CHECKS:
            break
        if chosen is not None and not steady(values, spec, source, where):
            continue
        checked += 1
        try:
            values = dict(values, w_feed=feed_width(values, spec, source, where))
            conditions = evaluate(values, spec, source, dynamic=True, where=where)
        except (predict.PredictError, tables.TableError) as error:
            if log:
                log(f"checked steering tail {values['w_stail']:g} um: not predicted ({error})")
            continue
        short = shortfall(conditions)
        if log:
            log(f"checked steering tail {values['w_stail']:g} um, preamplifier tail {values['w_ptail']:g} um, "
                f"MIM {values['w_comp']:g} um, mirror {values['w_mirror']:g} um, feed {values['w_feed']:g} um: "
                f"binding misses {short:.3g}")
        if chosen is None or short < chosen[2]:
            chosen = (values, conditions, short)
        if short == 0:
            break
    if chosen is None:
        raise SizeError("no checked candidate design could be predicted at every corner")
    values, conditions, _ = chosen
    figures = {name: predict.predict(values, spec, corner, source) for name, corner in where.items()}
    return Result(values, conditions, figures, spec, len(ranked))


# ---- outputs ----------------------------------------------------------------

def missed(conditions) -> list[Condition]:
    """Missed conditions of binding specification rows; stretch goals do not count."""
    return [condition for condition in conditions if not condition.met and "(stretch)" not in condition.name]


def shortfall(conditions) -> float:
    """Summed shortfall of the binding conditions."""
    return sum(-condition.margin for condition in missed(conditions))


def binding(conditions, count: int = 4) -> list[Condition]:
    """Missed conditions first, then the tightest of the rest."""
    return sorted(conditions, key=lambda condition: condition.margin)[:count]


def report(result: Result, command: str) -> str:
    spec = result.spec
    lines = [f"# median3 sizing report", "",
             f"Written by `{command}` from {spec.source} on {revision()}.", ""]
    missed = [condition for condition in result.conditions if not condition.met]
    lines.append("## Binding conditions")
    lines.append("")
    if missed:
        lines.append("These conditions are not met by the best design:")
        lines.append("")
        for condition in missed:
            lines.append(f"- {condition.name}: {condition.value:.4g} {condition.unit} against "
                         f"{condition.limit:.4g} {condition.unit} ({-100 * condition.margin:.0f} % over)")
        lines.append("")
    lines.append("The tightest conditions that are met:")
    lines.append("")
    for condition in binding([condition for condition in result.conditions if condition.met]):
        lines.append(f"- {condition.name}: {condition.value:.4g} {condition.unit} against "
                     f"{condition.limit:.4g} {condition.unit} ({100 * condition.margin:.0f} % margin)")
    lines += ["", "## Conditions", "", "| condition | value | limit | unit | margin |", "|---|---|---|---|---|"]
    for condition in result.conditions:
        lines.append(f"| {condition.name} | {condition.value:.4g} | {condition.limit:.4g} | {condition.unit} | "
                     f"{100 * condition.margin:+.0f} % |")
    lines += ["", "## Sizes", "", "| parameter | value (um) |", "|---|---|"]
    lines += [f"| {name} | {params.format_number(value)} |" for name, value in result.values.items()]
    lines += ["", "## Predictions", "", "| figure | " + " | ".join(result.figures) + " |",
              "|---|" + "---|" * len(result.figures)]
    names = [name for name, value in next(iter(result.figures.values())).items() if isinstance(value, float)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{figures[name]:.4g}" for figures in result.figures.values())
                     + " |")
    lines.append("")
    return "\n".join(lines)


def comparator_report(sized, spec: Spec) -> str:
    lines = ["## defect_cmp", "",
             f"The comparator is biased from the NBIAS diode of median3 and sized for a supply of "
             f"{spec.comparator_na:g} nA at every corner, a blanking timer that outlasts the first stage and "
             f"the input headroom at the top of the input range, then for the stretch targets. "
             f"{sized.candidates} candidates were screened at tt.", "",
             "| condition | value | limit | unit | margin |", "|---|---|---|---|---|"]
    for condition in sized.conditions:
        lines.append(f"| {condition.name} | {condition.value:.4g} | {condition.limit:.4g} | {condition.unit} | "
                     f"{100 * condition.margin:+.0f} % |")
    lines += ["", "| parameter | value (um) |", "|---|---|"]
    lines += [f"| {name} | {params.format_number(value)} |" for name, value in sized.values.items()]
    lines += ["", "| figure | " + " | ".join(sized.figures) + " |", "|---|" + "---|" * len(sized.figures)]
    first = next(iter(sized.figures.values()))
    for name, value in first.items():
        if name == "corner":
            continue
        shown = (lambda item: f"{item:.4g}") if isinstance(value, float) else str
        lines.append(f"| {name} | " + " | ".join(shown(figures[name]) for figures in sized.figures.values()) + " |")
    lines.append("")
    return "\n".join(lines)


def write_comparator(sized, spec: Spec, params_file: str | Path) -> Path:
    params_file = Path(params_file)
    header = [f"Written by 'nevsize size' from {spec.source}; edit the specification",
              "and size again instead of editing this file. Widths and lengths in um.",
              "The degeneration resistors are sky130_fd_pr__res_xhigh_po_0p35, given by",
              "their length."]
    text = params.spice(sized.values, params_file.name, "device sizes of the defect comparator", header,
                        comparator.GROUPS)
    params.parse(text, str(params_file))
    params_file.parent.mkdir(parents=True, exist_ok=True)
    params_file.write_text(text)
    return params_file


def write(result: Result, params_file: str | Path, report_file: str | Path, command: str,
          sized=None, comparator_file: str | Path | None = None) -> list[Path]:
    params_file, report_file = Path(params_file), Path(report_file)
    header = [f"Written by 'nevsize size' from {result.spec.source}; edit the specification",
              "and size again instead of editing this file. Widths and lengths in um.",
              "Every input half and every mirror leg is a separate instance in the",
              "schematic, never a multiplier."]
    text = params.spice(result.values, params_file.name, "device sizes of median3 and its median cells",
                        header, GROUPS)
    params.parse(text, str(params_file))
    params_file.parent.mkdir(parents=True, exist_ok=True)
    report_file.parent.mkdir(parents=True, exist_ok=True)
    params_file.write_text(text)
    written = [params_file]
    text = report(result, command)
    if sized is not None:
        text += "\n" + comparator_report(sized, result.spec)
        written.append(write_comparator(sized, result.spec, comparator_file))
    report_file.write_text(text)
    return written + [report_file]
