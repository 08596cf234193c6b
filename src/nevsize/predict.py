# -----------------------------------------------------------------------------
# predict.py  closed-form predictions for a sized median3
# -----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from . import corners, fit, median, tables


class PredictError(Exception):
    pass


NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


# ---- corners ----------------------------------------------------------------

Corner = corners.Corner


def corner(which: str | Corner, limits=corners.LIMITS) -> Corner:
    """A corner of the limits file by name, or a corner given whole."""
    if isinstance(which, Corner):
        return which
    found = corners.read(limits)
    if which not in found:
        raise PredictError(f"unknown corner '{which}': the corners of {limits} are {', '.join(found)}")
    return found[which]


# ---- benches ----------------------------------------------------------------

STEP_V          = 0.05
SETTLE_BAND     = 0.01
OVERSHOOT_STEP  = 0.02
STARTUP_FROM    = 0.9
STARTUP_TO      = 2.4
STARTUP_BAND    = 0.01
POWERDOWN_S     = 100e-6
CROSSING_V_MS   = 6.3
TRACK_FREQUENCY = (950.0, 1000.0, 1050.0)
TRACK_AMPLITUDE = 0.5
TRACK_CENTRE    = 1.65
TRACK_START     = 0.5e-3
TRACK_STOP      = 5.5e-3
STATIC_TRIPLES  = ((0.8, 1.65, 2.5), (0.8, 0.9, 2.5), (0.8, 2.4, 2.5), (1.55, 1.65, 1.75))
SIGMA_TRIPLE    = (0.8, 1.65, 2.5)

# MIM density of sky130_fd_pr__cap_mim_m3_1 (2 fF/um2 on a side grown by 0.15 um)
MIM_DENSITY = 2.0e-15
MIM_GROWTH  = 0.15

# Drain junctions are not in the gm/ID tables. These are effective values at
# about 1 V of reverse bias, for the AD = 0.29 W and PD = 2 (W + 0.29) of the
# schematic devices.
JUNCTION_AREA      = 0.5e-15
JUNCTION_PERIMETER = 0.1e-15
DRAIN_EXTENT       = 0.29


# The kit bins its models by width and the tables hold W = 10 um only. These
# factors were fitted to ngspice operating points of median3 at tt, ss_cold
# and ff_hot: an n-type mirror copy of width W carries 1 - k (1/W - 1/10) of
# its width share, and the minimum-width clamp conducts this many times what
# the table scaled by width gives.
NARROW_TEMPERATURE = (-40.0, 27.0, 85.0)
NARROW_N           = (0.35, 0.15, 0.0)
NARROW_CLAMP       = (31.0, 16.5, 15.0)
NARROW_CLAMP_WIDTH = 0.5


def narrow_copy(width: float, temperature: float) -> float:
    k = float(np.interp(temperature, NARROW_TEMPERATURE, NARROW_N))
    return 1.0 - k * (1.0 / width - 1.0 / tables.WIDTH)


def narrow_clamp(width: float, temperature: float) -> float:
    if width >= NARROW_CLAMP_WIDTH:
        return 1.0
    return float(np.interp(temperature, NARROW_TEMPERATURE, NARROW_CLAMP))


def mim(width: float, length: float) -> float:
    return MIM_DENSITY * (width + MIM_GROWTH) * (length + MIM_GROWTH)


def junction(width: float) -> float:
    return JUNCTION_AREA * width * DRAIN_EXTENT + JUNCTION_PERIMETER * 2 * (width + DRAIN_EXTENT)


# ---- transconductance -------------------------------------------------------

def transconductance(current: float, n: float, temperature: float) -> float:
    """Weak-inversion gm = I / (n UT)."""
    return current / (n * fit.thermal_voltage(temperature))


# ---- device data ------------------------------------------------------------

@dataclass
class Data:
    tables: tables.Tables
    fits: dict

    def table(self, device: str, process: str) -> tables.Table:
        return self.tables.table(device, process)


@lru_cache(maxsize=4)
def data(folder: str = "tables", fit_file: str = "") -> Data:
    folder = Path(folder)
    content = fit.read(fit_file or folder / "fit.toml")
    return Data(tables.Tables(folder), content)


def clip(table: tables.Table, axis: str, value: float) -> float:
    values = table.axes[axis]
    return float(min(max(value, values[0]), values[-1]))


def point(table: tables.Table, vgs: float, width: float, length: float, vds: float, vsb: float,
          temperature: float) -> dict:
    """Table quantities scaled to a device of the given width."""
    values = table.point(clip(table, "vgs", vgs), clip(table, "length", length), clip(table, "vds", vds),
                         clip(table, "vsb", vsb), temperature)
    scale = width / table.width
    for name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd"):
        values[name] *= scale
    return values


def gate_voltage(table: tables.Table, current: float, width: float, length: float, vds: float,
                 vsb: float, temperature: float) -> float:
    return table.vgs_at_id(current, width, clip(table, "length", length), clip(table, "vds", vds),
                           clip(table, "vsb", vsb), temperature)


def diode_voltage(table, current, width, length, vsb, temperature) -> float:
    vgs = 0.6
    for _ in range(4):
        vgs = gate_voltage(table, current, width, length, vgs, vsb, temperature)
    return vgs


def slope_factor(source: Data, table: tables.Table, current: float, width: float, length: float,
                 vds: float, vsb: float, temperature: float) -> float:
    """n of a device at its bias.

    n-type devices inside the weak-inversion window of the fit take the
    fitted n, interpolated in length and VSB. The p-type fit misses the table
    gm/ID by 8 % to 15 % (see the fit notes), and devices above the window are
    no longer exponential, so those take n from the table gm/ID at the bias.
    """
    density = current / (width / length)
    if table.device == NFET and density <= fit.WINDOW_TOP:
        entry = source.fits["slope"][NFET][table.corner]
        temps = entry["temp"]
        if temperature not in temps:
            raise PredictError(f"no fitted n at {temperature:g} degC (fit.toml has {temps})")
        grid = np.array(entry["n"][temps.index(temperature)])
        lengths = np.log(entry["length"])
        across = [np.interp(vsb, entry["vsb"], row) for row in grid]
        return float(np.interp(math.log(length), lengths, across))
    vgs = gate_voltage(table, current, width, length, vds, vsb, temperature)
    values = point(table, vgs, width, length, vds, vsb, temperature)
    return 1.0 / (values["gm_id"] * fit.thermal_voltage(temperature))


# ---- operating point --------------------------------------------------------

@dataclass
class Point:
    corner: Corner
    vdd: float
    ibias: float
    load: float
    currents: dict = field(default_factory=dict)
    voltages: dict = field(default_factory=dict)
    slopes: dict = field(default_factory=dict)
    gm: dict = field(default_factory=dict)
    capacitances: dict = field(default_factory=dict)
    gain: float = 0.0
    width_steer: float = 0.0
    width_pre: float = 0.0
    clamp_limit: float = 0.0
    sigma_terms: dict = field(default_factory=dict)

    @property
    def temperature(self) -> float:
        return self.corner.temp

    @property
    def thermal(self) -> float:
        return fit.thermal_voltage(self.corner.temp)


REQUIRED = ("w_in", "l_in", "w_load", "l_load", "w_bleed", "l_bleed", "w_clamp", "l_clamp", "w_steer",
            "l_steer", "w_ptail", "w_stail", "l_tail", "w_nbias", "w_pbleed", "w_cstack", "l_cstack",
            "w_csink", "w_switch", "l_switch", "w_mirror", "l_mirror", "w_mcas", "l_mcas", "w_comp", "l_comp")


def operating_point(values: dict, ibias: float, load: float, corner_name: str = "tt",
                    vdd: float | None = None, source: Data | None = None,
                    level: float = 1.65) -> Point:
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise PredictError(f"device size {missing[0]} missing from the parameters")
    if ibias <= 0 or load < 0:
        raise PredictError("bias current must be positive and load capacitance not negative")
    source = source or data()
    where = corner(corner_name)
    vdd = vdd if vdd is not None else where.vdd
    temperature = where.temp
    thermal = fit.thermal_voltage(temperature)
    n_table = source.table(NFET, where.process)
    p_table = source.table(PFET, where.process)
    v = values
    result = Point(where, vdd, ibias, load)

    # bias reference and tails
    nbias = diode_voltage(n_table, ibias, v["w_nbias"], v["l_tail"], 0.0, temperature)
    reference = point(n_table, nbias, v["w_nbias"], v["l_tail"], nbias, 0.0, temperature)["id"]

    def tail(width, vds):
        copy = point(n_table, nbias, v["w_nbias"], v["l_tail"], vds, 0.0, temperature)["id"]
        return (ibias * width / v["w_nbias"] * copy / reference
                * narrow_copy(width, temperature) / narrow_copy(v["w_nbias"], temperature))

    # preamplifier pair at the middle of the input range
    side = 2 * v["w_in"]
    common = level - 0.6
    pre = tail(v["w_ptail"], common)
    for _ in range(4):
        pre = tail(v["w_ptail"], common)
        common = level - gate_voltage(n_table, pre / 2, side, v["l_in"], 1.0, common, temperature)

    # bleed reference, mirrored one to one into every preamplifier node
    reference_bleed = tail(v["w_pbleed"], 1.0)
    bias_bleed = diode_voltage(p_table, reference_bleed, v["w_bleed"], v["l_bleed"], 0.0, temperature)
    load_current = pre / 2 - reference_bleed
    if load_current <= 0:
        raise PredictError(f"the bleed ({reference_bleed * 1e9:.3g} nA) takes the whole half tail "
                           f"({pre / 2 * 1e9:.3g} nA), so the preamplifier loads are off")
    bias_load = diode_voltage(p_table, load_current, v["w_load"], v["l_load"], 0.0, temperature)
    bleed = reference_bleed
    for _ in range(3):
        bleed = reference_bleed * (
            point(p_table, bias_bleed, v["w_bleed"], v["l_bleed"], bias_load, 0.0, temperature)["id"]
            / point(p_table, bias_bleed, v["w_bleed"], v["l_bleed"], bias_bleed, 0.0, temperature)["id"])
        load_current = max(pre / 2 - bleed, 1e-15)
        bias_load = diode_voltage(p_table, load_current, v["w_load"], v["l_load"], 0.0, temperature)
    node = vdd - bias_load

    # clamp bias: two p-type diodes below VDD
    clamp_current = tail(v["w_csink"], vdd / 2)
    upper = diode_voltage(p_table, clamp_current, v["w_cstack"], v["l_cstack"], 0.0, temperature)
    lower = diode_voltage(p_table, clamp_current, v["w_cstack"], v["l_cstack"], upper, temperature)
    clamp_gate = vdd - upper - lower

    # clamp conductance at balance, where it has no VDS
    forward = point(p_table, node - clamp_gate, v["w_clamp"], v["l_clamp"], 1.0, bias_load, temperature)["id"]
    clamp_conductance = forward * narrow_clamp(v["w_clamp"], temperature) / thermal

    # clamp limit: the off side rises until the clamp carries the bleed
    high = node
    for _ in range(4):
        high = clamp_gate + gate_voltage(p_table, bleed, v["w_clamp"], v["l_clamp"], 0.5, vdd - high,
                                         temperature)
    remaining = pre - 2 * bleed
    low = vdd - (diode_voltage(p_table, remaining, v["w_load"], v["l_load"], 0.0, temperature)
                 if remaining > 0 else 0.0)
    clamp_limit = high - low

    # steering pair
    steer_source = node - 0.9
    steer = tail(v["w_stail"], steer_source)
    for _ in range(4):
        steer = tail(v["w_stail"], steer_source)
        steer_source = node - gate_voltage(n_table, steer / 2, v["w_steer"], v["l_steer"], 0.8,
                                           steer_source, temperature)

    # summing mirrors: self-cascodes, taken as one device of the combined length
    mirror_current = 1.5 * steer
    mirror_length = v["l_mirror"] + v["l_mcas"] * v["w_mirror"] / v["w_mcas"]
    up_gate = diode_voltage(p_table, mirror_current, v["w_mirror"], mirror_length, 0.0, temperature)
    n_gate = diode_voltage(n_table, mirror_current, v["w_mirror"], mirror_length, 0.0, temperature)

    # slope factors and transconductances
    n_in = slope_factor(source, n_table, pre / 2, side, v["l_in"], 1.0, common, temperature)
    n_steer = slope_factor(source, n_table, steer / 2, v["w_steer"], v["l_steer"], 0.8, steer_source,
                           temperature)
    n_load = slope_factor(source, p_table, load_current, v["w_load"], v["l_load"], bias_load, 0.0,
                          temperature)
    n_mirror_p = slope_factor(source, p_table, mirror_current, v["w_mirror"], mirror_length, up_gate, 0.0,
                              temperature)
    n_mirror_n = slope_factor(source, n_table, mirror_current, v["w_mirror"], mirror_length, n_gate, 0.0,
                              temperature)
    gm_in = transconductance(pre / 2, n_in, temperature)
    gm_steer = transconductance(steer / 2, n_steer, temperature)
    gm_load = transconductance(load_current, n_load, temperature)
    gm_mirror_p = transconductance(mirror_current, n_mirror_p, temperature)
    gm_mirror_n = transconductance(mirror_current, n_mirror_n, temperature)
    gain = gm_in / (gm_load + 2 * clamp_conductance)

    # capacitances
    input_vgs = level - common
    input_device = point(n_table, input_vgs, side, v["l_in"], node - common, common, temperature)
    load_device = point(p_table, bias_load, v["w_load"], v["l_load"], bias_load, 0.0, temperature)
    steer_device = point(n_table, node - steer_source, v["w_steer"], v["l_steer"], 0.8, steer_source,
                         temperature)
    bleed_device = point(p_table, bias_bleed, v["w_bleed"], v["l_bleed"], bias_load, 0.0, temperature)
    clamp_device = point(p_table, node - clamp_gate, v["w_clamp"], v["l_clamp"], 0.5, bias_load, temperature)
    cstack_device = point(p_table, upper, v["w_cstack"], v["l_cstack"], upper, 0.0, temperature)
    mirror_p = point(p_table, up_gate, v["w_mirror"], v["l_mirror"], 0.2, 0.0, temperature)
    cascode_p = point(p_table, up_gate, v["w_mcas"], v["l_mcas"], up_gate, 0.0, temperature)
    mirror_n = point(n_table, n_gate, v["w_mirror"], v["l_mirror"], 0.2, 0.0, temperature)
    cascode_n = point(n_table, n_gate, v["w_mcas"], v["l_mcas"], n_gate, 0.0, temperature)

    gates_on_output = 3 * input_device["cgg"]
    drains_on_output = 2 * junction(v["w_mcas"]) + cascode_p["cgd"] + cascode_n["cgd"]
    compensation = mim(v["w_comp"], v["l_comp"])
    output = load + compensation + gates_on_output + drains_on_output
    preamplifier = (load_device["cgg"] + bleed_device["cgd"] + input_device["cgd"] + steer_device["cgg"]
                    + clamp_device["cgg"] / 2 + 2 * junction(v["w_load"]) + junction(side)
                    + junction(v["w_bleed"]))
    summing_p = (2 * (mirror_p["cgg"] + cascode_p["cgg"]) + 3 * steer_device["cgd"]
                 + 3 * junction(v["w_steer"]) + junction(v["w_mcas"]))
    summing_n = 2 * (mirror_n["cgg"] + cascode_n["cgg"]) + 2 * junction(v["w_mcas"])
    tails = [(v["w_ptail"], 3), (v["w_stail"], 3), (v["w_nbias"], 1), (v["w_pbleed"], 1), (v["w_csink"], 1)]
    nbias_line = sum(count * point(n_table, nbias, width, v["l_tail"], 0.5, 0.0, temperature)["cgg"]
                     for width, count in tails)
    bleed_line = 7 * bleed_device["cgg"]
    clamp_line = 3 * clamp_device["cgg"] + cstack_device["cgg"] + junction(v["w_cstack"])

    result.currents = {"pre": pre, "steer": steer, "bleed": bleed, "bleed_reference": reference_bleed,
                       "load": load_current, "clamp_reference": clamp_current, "mirror": mirror_current,
                       "supply": ibias + 3 * pre + 3 * steer + reference_bleed + clamp_current + 3 * steer}
    result.voltages = {"nbias": nbias, "pre_source": common, "node": node, "steer_source": steer_source,
                       "clamp_gate": clamp_gate, "bleed_gate": vdd - bias_bleed, "up": vdd - up_gate,
                       "nm": n_gate, "clamp_high": high, "clamp_low": low}
    result.slopes = {"in": n_in, "steer": n_steer, "load": n_load, "mirror_p": n_mirror_p,
                     "mirror_n": n_mirror_n}
    result.gm = {"in": gm_in, "steer": gm_steer, "load": gm_load, "clamp": clamp_conductance,
                 "mirror_p": gm_mirror_p, "mirror_n": gm_mirror_n}
    result.capacitances = {"output": output, "compensation": compensation, "gates_on_output": gates_on_output,
                           "preamplifier": preamplifier, "summing_p": summing_p, "summing_n": summing_n,
                           "nbias_line": nbias_line, "bleed_line": bleed_line, "clamp_line": clamp_line}
    result.gain = gain
    result.width_steer = 2 * n_steer * thermal
    result.width_pre = 2 * n_in * thermal
    result.clamp_limit = clamp_limit

    # mismatch, input-referred, one term per device group
    pelgrom = source.fits["pelgrom"]
    a_n = pelgrom[NFET]["a_vt_mv_um"] * 1e-3
    a_p = pelgrom[PFET]["a_vt_mv_um"] * 1e-3
    width = result.width_steer
    tail_ratio = point(n_table, nbias, v["w_stail"], v["l_tail"], 1.0, 0.0, temperature)["gm_id"]
    bleed_ratio = point(p_table, bias_bleed, v["w_bleed"], v["l_bleed"], bias_load, 0.0, temperature)["gm_id"]
    mirror_error_p = transconductance(1.0, n_mirror_p, temperature) * a_p / math.sqrt(v["w_mirror"] * v["l_mirror"])
    mirror_error_n = transconductance(1.0, n_mirror_n, temperature) * a_n / math.sqrt(v["w_mirror"] * v["l_mirror"])
    mirror_error = math.sqrt(2 * mirror_error_p ** 2 + mirror_error_n ** 2)
    result.sigma_terms = {
        "input pair":       a_n / math.sqrt(side * v["l_in"]),
        "loads":            a_p / math.sqrt(v["w_load"] * v["l_load"]) * gm_load / gm_in,
        "bleeds":           bleed * bleed_ratio * a_p / math.sqrt(v["w_bleed"] * v["l_bleed"]) / gm_in,
        "steering pair":    a_n / math.sqrt(v["w_steer"] * v["l_steer"]) / gain,
        "steering tails":   tail_ratio * a_n / math.sqrt(v["w_stail"] * v["l_tail"]) * width / gain,
        "summing mirrors":  1.5 * mirror_error * width / gain,
    }
    result.sigma_terms["mirror gain error"] = mirror_error
    return result


# ---- behavioural model ------------------------------------------------------

class Loop:
    """Three cells, the clamped preamplifier and steering pair each, two mirror poles and OUT."""

    def __init__(self, op: Point, boost: float = 1.0):
        self.op = op
        self.pre = op.currents["pre"] * boost
        self.steer = op.currents["steer"] * boost
        self.gain = op.gain
        self.width_pre = op.width_pre
        self.width = op.width_steer
        self.limit = max(op.clamp_limit, 1e-3)
        conductance = op.gm["load"] + 2 * op.gm["clamp"]
        self.conductance = conductance
        self.tau_pre = op.capacitances["preamplifier"] / conductance
        self.tau_p = op.capacitances["summing_p"] / op.gm["mirror_p"]
        self.tau_n = op.capacitances["summing_n"] / op.gm["mirror_n"]
        self.load = op.capacitances["output"]

    def derivative(self, time, state, inputs):
        x = state[0:3]
        up, down, sink, out = state[3], state[4], state[5], state[6]
        levels = inputs(time)
        target = np.array([self.conductance * self.limit
                           * math.tanh(self.pre * math.tanh((level - out) / self.width_pre)
                                       / (self.conductance * self.limit)) for level in levels])
        drive = np.clip(target - self.conductance * x, -self.pre, self.pre)
        dx = drive / (self.conductance * self.tau_pre)
        share = np.tanh(x / self.width)
        into_up = 0.5 * self.steer * np.sum(1 + share)
        into_down = 0.5 * self.steer * np.sum(1 - share)
        return np.concatenate([dx, [(into_up - up) / self.tau_p, (into_down - down) / self.tau_p,
                                    (down - sink) / self.tau_n, (up - sink) / self.load]])

    def settled(self, levels, out: float) -> np.ndarray:
        x = np.array([self.limit * math.tanh(self.pre * math.tanh((level - out) / self.width_pre)
                                             / (self.conductance * self.limit)) for level in levels])
        share = np.tanh(x / self.width)
        up = 0.5 * self.steer * np.sum(1 + share)
        down = 0.5 * self.steer * np.sum(1 - share)
        return np.concatenate([x, [up, down, down, out]])

    def output(self, levels) -> float:
        def imbalance(out):
            x = self.settled(levels, out)[0:3]
            return float(np.sum(np.tanh(x / self.width)))
        span = 1.0
        return brentq(imbalance, min(levels) - span, max(levels) + span, xtol=1e-9)

    def run(self, inputs, start, stop: float, first=None, step: float | None = None):
        state = first if first is not None else self.settled(inputs(start), self.output(inputs(start)))
        fastest = min(self.tau_pre, self.tau_p, self.tau_n)
        step = step or max(fastest / 2, (stop - start) / 20000)
        solution = solve_ivp(self.derivative, (start, stop), state, args=(inputs,), method="LSODA",
                             max_step=step, rtol=1e-6, atol=[1e-6] * 3 + [1e-14] * 3 + [1e-7])
        if not solution.success:
            raise PredictError(f"the loop model did not integrate: {solution.message}")
        return solution.t, solution.y


def settling_time(time, out, final, band, start=0.0) -> float:
    outside = np.flatnonzero(np.abs(out - final) > band)
    if not outside.size:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        return math.inf
    return float(time[last + 1] - start)


def step_response(loop: Loop, levels, index: int, size: float, duration: float):
    before = tuple(levels)
    after = tuple(level + size if k in index else level for k, level in enumerate(levels))
    final = loop.output(after)
    time, states = loop.run(lambda t: after, 0.0, duration, first=loop.settled(before, loop.output(before)))
    return time, states[6], final, loop.output(before)


# ---- figures ----------------------------------------------------------------

def static_errors(loop: Loop, op: Point) -> tuple[float, float]:
    """Worst |OUT - median| of the separated triples, and of the ties."""
    separated = max(abs(loop.output(triple) - sorted(triple)[1]) for triple in STATIC_TRIPLES)
    ties = ((0.8, 0.8, 2.5), (2.5, 2.5, 0.8), (1.65, 1.65, 0.8), (1.65, 1.65, 2.5))
    tie = max(abs(loop.output(triple) - sorted(triple)[1]) for triple in ties)
    return separated, tie


def tracking_error(loop: Loop) -> float:
    def inputs(time):
        return [TRACK_CENTRE + TRACK_AMPLITUDE * math.sin(2 * math.pi * frequency * time + 2 * math.pi * k / 3)
                for k, frequency in enumerate(TRACK_FREQUENCY)]
    time, states = loop.run(inputs, 0.0, TRACK_STOP, step=2e-6)
    ideal = np.array([sorted(inputs(t))[1] for t in time])
    kept = time >= TRACK_START
    return float(np.max(np.abs(states[6][kept] - ideal[kept])))


def startup(loop: Loop, op: Point) -> dict:
    """Bias lines, slew and settling after EN rises with OUT held at the old median."""
    thermal = op.thermal
    lines = {}

    # p-type diode lines drift towards VDD while their sink is off
    for name, capacitance, current, stack in (
            ("bleed_line", op.capacitances["bleed_line"], op.currents["bleed_reference"], 1),
            ("clamp_line", op.capacitances["clamp_line"], op.currents["clamp_reference"], 2)):
        slope = stack * op.slopes["load"] * thermal
        drift = slope * math.log(1 + current * POWERDOWN_S / (capacitance * slope))
        lines[name] = capacitance * drift / current
    lines["nbias_line"] = 0.0
    lines["nbias_line_cold"] = op.capacitances["nbias_line"] * op.voltages["nbias"] / op.ibias

    levels = (0.8, STARTUP_TO, 2.5)
    first = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, STARTUP_FROM])
    final = loop.output(levels)
    slew = op.currents["steer"] / op.capacitances["output"]
    duration = 3 * (STARTUP_TO - STARTUP_FROM) / slew + 40 * loop.tau_pre + 2e-4
    time, states = loop.run(lambda t: levels, 0.0, duration, first=first)
    out = states[6]
    moving = settling_time(time, out, STARTUP_TO, STARTUP_BAND)
    wake = lines["nbias_line"]
    total = max(wake + moving, max(lines["bleed_line"], lines["clamp_line"]))
    return {"startup": total, "slew_part": moving, "lines": lines, "final": final}


def sigma(op: Point) -> float:
    terms = [value for name, value in op.sigma_terms.items() if name != "mirror gain error"]
    return math.sqrt(sum(term ** 2 for term in terms))


def poles(op: Point, balanced: int = 3) -> dict:
    load = op.capacitances["output"]
    unity = balanced * op.gain * op.currents["steer"] / op.width_steer / load
    return {"unity": unity,
            "preamplifier": op.gm["in"] / (op.gain * op.capacitances["preamplifier"]),
            "summing_p": op.gm["mirror_p"] / op.capacitances["summing_p"],
            "summing_n": op.gm["mirror_n"] / op.capacitances["summing_n"]}


def predict(values: dict, spec=None, corner_name: str = "tt", source: Data | None = None,
            tracking: bool = True) -> dict:
    """Every predicted figure of median3 at one corner, as plain numbers."""
    ibias = spec.ibias_na * 1e-9 if spec is not None else 20e-9
    load = spec.load_ff * 1e-15 if spec is not None else 200e-15
    where = corner(corner_name)
    vdd = corners.supply(where, spec.vdd_v) if spec is not None else None
    op = operating_point(values, ibias, load, where, vdd, source)
    loop = Loop(op)

    # step response at separated inputs, and the overshoot there and at a triple tie
    time, out, final, _ = step_response(loop, (0.8, 1.65, 2.5), {1}, STEP_V, 400e-6)
    settle = settling_time(time, out, final, SETTLE_BAND * STEP_V)
    overshoot = 0.0
    for levels, moved in (((0.8, 1.65, 2.5), {1}), ((1.65, 1.65, 1.65), {0, 1, 2})):
        time, out, final, before = step_response(loop, levels, moved, OVERSHOOT_STEP, 400e-6)
        overshoot = max(overshoot, 100 * max(0.0, (out.max() - final) / (final - before)))

    separated, tie = static_errors(loop, op)
    started = startup(loop, op)
    pole = poles(op)
    slew = op.currents["steer"] / op.capacitances["output"]
    result = {
        "corner": where.name,
        "gm_in": op.gm["in"],
        "gm_steer": op.gm["steer"],
        "gain": op.gain,
        "a_mv": op.width_steer * 1e3,
        "n_in": op.slopes["in"],
        "n_steer": op.slopes["steer"],
        "ipre_na": op.currents["pre"] * 1e9,
        "is_na": op.currents["steer"] * 1e9,
        "ibleed_na": op.currents["bleed"] * 1e9,
        "supply_na": op.currents["supply"] * 1e9,
        "cl_ff": op.capacitances["output"] * 1e15,
        "cpre_ff": op.capacitances["preamplifier"] * 1e15,
        "cm_ff": op.capacitances["summing_p"] * 1e15,
        "clamp_mv": op.clamp_limit * 1e3,
        "static_error_mv": separated * 1e3,
        "tie_error_mv": tie * 1e3,
        "tie_ideal_mv": median.tie_offset(op.gain, op.width_steer) * 1e3,
        "slew_v_ms": slew * 1e-3,
        "slew_outside_v_ms": 3 * slew * 1e-3,
        "settle_us": settle * 1e6,
        "startup_us": started["startup"] * 1e6,
        "startup_slew_us": started["slew_part"] * 1e6,
        "bleed_line_us": started["lines"]["bleed_line"] * 1e6,
        "clamp_line_us": started["lines"]["clamp_line"] * 1e6,
        "nbias_line_cold_us": started["lines"]["nbias_line_cold"] * 1e6,
        "sigma_mv": sigma(op) * 1e3,
        "mirror_error_pct": op.sigma_terms["mirror gain error"] * 100,
        "overshoot_pct": overshoot,
        "unity_mrad_s": pole["unity"] * 1e-6,
        "pre_pole_mrad_s": pole["preamplifier"] * 1e-6,
        "mirror_pole_mrad_s": min(pole["summing_p"], pole["summing_n"]) * 1e-6,
    }
    if tracking:
        result["tracking_error_mv"] = tracking_error(loop) * 1e3
    return result
