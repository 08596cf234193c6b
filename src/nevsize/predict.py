# -----------------------------------------------------------------------------
# predict.py  closed-form predictions for a sized median3
# -----------------------------------------------------------------------------
import bisect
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
# stimulus of the tracking bench (benches/track.spice)
TRACK_FREQUENCY = (950.0, 1000.0, 1050.0)
TRACK_PHASE     = (150.0, 350.0, 190.0)
TRACK_AMPLITUDE = 0.5
TRACK_CENTRE    = 1.65
TRACK_START     = 0.2e-3
TRACK_STOP      = 1.1e-3
STATIC_TRIPLES  = ((0.8, 1.65, 2.5), (0.8, 0.9, 2.5), (0.8, 2.4, 2.5), (1.55, 1.65, 1.75))
SIGMA_TRIPLE    = (0.8, 1.65, 2.5)

def capacitance_entry(source: "Data", name: str, corner: str = "") -> dict:
    try:
        entry = source.fits["capacitance"][name]
        return entry[corner] if corner else entry
    except KeyError:
        raise PredictError(f"fit.toml holds no capacitance of {name} {corner}".rstrip()) from None


def mim(source: "Data", width: float, length: float, cap: str | None = None) -> float:
    """MIM capacitance at a capacitor corner (typical when none is named)."""
    entry = capacitance_entry(source, "mim", cap or "typical")
    return entry["area_f_um2"] * width * length + entry["perimeter_f_um"] * 2 * (width + length)


def junction(source: "Data", table: tables.Table, width: float, reverse: float) -> float:
    """Drain junction of a drawn device at a reverse bias."""
    entry = capacitance_entry(source, table.device, table.corner)
    area = np.interp(abs(reverse), entry["bias"], entry["area_f_um2"])
    perimeter = np.interp(abs(reverse), entry["bias"], entry["perimeter_f_um"])
    extent = fit.DRAIN_EXTENT
    return float(area * extent * width + perimeter * 2 * (width + extent))


def overlap(source: "Data", table: tables.Table, width: float, reverse: float = 1.0) -> float:
    """Gate overlap on one side of a device, which the tables leave out."""
    entry = capacitance_entry(source, table.device, table.corner)
    return float(np.interp(abs(reverse), entry["bias"], entry["overlap_f_um"]) * width)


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
          temperature: float, count: int = 1) -> dict:
    """Table quantities of count parallel devices of the given width."""
    values = table.point(clip(table, "vgs", vgs), clip(table, "length", length), clip(table, "vds", vds),
                         clip(table, "vsb", vsb), temperature, width=width)
    for name in ("id", "gm", "gds", "cgg", "cgd"):
        values[name] *= count
    return values


def gate_voltage(table: tables.Table, current: float, width: float, length: float, vds: float,
                 vsb: float, temperature: float, count: int = 1) -> float:
    return table.vgs_at_id(current / count, width, clip(table, "length", length), clip(table, "vds", vds),
                           clip(table, "vsb", vsb), temperature)


def diode_voltage(table, current, width, length, vsb, temperature) -> float:
    vgs = 0.6
    for _ in range(4):
        vgs = gate_voltage(table, current, width, length, vgs, vsb, temperature)
    return vgs


# The fitted n stands for a device only where ln ID is close to a line over
# the fit window; long n-type devices bend there and take the table instead.
FIT_SPREAD = 0.05


def fitted(source: Data, table: tables.Table, name: str, width: float, length: float, vsb: float,
           temperature: float) -> float:
    """A field of the slope fit in fit.toml, linear in temperature, log L, 1/W and VSB."""
    entry = source.fits["slope"][table.device][table.corner]
    temps = entry["temp"]
    if not temps[0] <= temperature <= temps[-1]:
        raise PredictError(f"no fitted n at {temperature:g} degC (fit.toml covers {temps[0]:g} to {temps[-1]:g})")
    widths = np.array(entry["width"])
    order = np.argsort(1.0 / widths)

    def at(index):
        grid = np.array(entry[name][index])
        across_vsb = np.array([[np.interp(vsb, entry["vsb"], row) for row in rows] for rows in grid])
        across_width = [np.interp(1.0 / width, 1.0 / widths[order], row[order]) for row in across_vsb]
        return float(np.interp(math.log(length), np.log(entry["length"]), across_width))

    upper = min(int(np.searchsorted(temps, temperature)), len(temps) - 1)
    if temps[upper] == temperature or upper == 0:
        return at(upper)
    fraction = (temperature - temps[upper - 1]) / (temps[upper] - temps[upper - 1])
    return (1 - fraction) * at(upper - 1) + fraction * at(upper)


def slope_factor(source: Data, table: tables.Table, current: float, width: float, length: float,
                 vds: float, vsb: float, temperature: float, count: int = 1) -> float:
    """n of count parallel devices at their bias.

    n-type devices inside the weak-inversion window of the fit take the
    fitted n where the fit is straight. The p-type fit misses the table gm/ID
    by 8 % to 15 % (see the fit notes), and devices above the window are no
    longer exponential, so those take n from the table gm/ID at the bias.
    """
    density = current / count / (width / length)
    if (table.device == NFET and density <= fit.WINDOW_TOP
            and fitted(source, table, "spread", width, length, vsb, temperature) <= FIT_SPREAD):
        return fitted(source, table, "n", width, length, vsb, temperature)
    vgs = gate_voltage(table, current, width, length, vds, vsb, temperature, count)
    values = point(table, vgs, width, length, vds, vsb, temperature, count)
    return 1.0 / (values["gm_id"] * fit.thermal_voltage(temperature))


def pair_offset(source: Data, device: str, width: float, length: float, count: int = 1) -> float:
    """Sigma of the VT difference of a pair with count parallel W/L devices a side (Pelgrom)."""
    return source.fits["pelgrom"][device]["a_vt_mv_um"] * 1e-3 / math.sqrt(count * width * length)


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
        return ibias * point(n_table, nbias, width, v["l_tail"], vds, 0.0, temperature)["id"] / reference

    # preamplifier pair at the middle of the input range; each half is two devices
    side = 2 * v["w_in"]
    common = level - 0.6
    pre = tail(v["w_ptail"], common)
    for _ in range(4):
        pre = tail(v["w_ptail"], common)
        common = level - gate_voltage(n_table, pre / 2, v["w_in"], v["l_in"], 1.0, common, temperature, 2)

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
    clamp_conductance = forward / thermal
    n_clamp = slope_factor(source, p_table, forward, v["w_clamp"], v["l_clamp"], 1.0, bias_load, temperature)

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
    n_in = slope_factor(source, n_table, pre / 2, v["w_in"], v["l_in"], 1.0, common, temperature, 2)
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
    input_device = point(n_table, input_vgs, v["w_in"], v["l_in"], node - common, common, temperature, 2)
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

    # Table capacitances are intrinsic, so every gate adds an overlap for each
    # side held still, and every drain its overlap and junction.
    def gate(device, table, width, sides=2, count=1):
        return device["cgg"] + sides * count * overlap(source, table, width)

    def drain(table, width, reverse, count=1):
        return count * (overlap(source, table, width, reverse) + junction(source, table, width, reverse))

    up, sink = vdd - up_gate, n_gate
    gates_on_output = 3 * gate(input_device, n_table, v["w_in"], count=2)
    drains_on_output = drain(p_table, v["w_mcas"], vdd - level) + drain(n_table, v["w_mcas"], level)
    compensation = mim(source, v["w_comp"], v["l_comp"], where.cap)
    output = load + compensation + gates_on_output + drains_on_output
    preamplifier = (gate(load_device, p_table, v["w_load"], sides=1) + drain(p_table, v["w_load"], bias_load)
                    + drain(p_table, v["w_bleed"], bias_load) + drain(n_table, v["w_in"], node, count=2)
                    + gate(steer_device, n_table, v["w_steer"]) + clamp_device["cgg"] / 2
                    + drain(p_table, v["w_clamp"], bias_load))
    summing_p = (2 * (gate(mirror_p, p_table, v["w_mirror"]) + gate(cascode_p, p_table, v["w_mcas"]))
                 + drain(n_table, v["w_steer"], up, count=3) + drain(p_table, v["w_mcas"], vdd - up))
    summing_n = (2 * (gate(mirror_n, n_table, v["w_mirror"]) + gate(cascode_n, n_table, v["w_mcas"]))
                 + drain(n_table, v["w_mcas"], sink) + drain(p_table, v["w_mcas"], vdd - sink))
    tails = [(v["w_ptail"], 3), (v["w_stail"], 3), (v["w_nbias"], 1), (v["w_pbleed"], 1), (v["w_csink"], 1)]
    nbias_line = sum(count * gate(point(n_table, nbias, width, v["l_tail"], 0.5, 0.0, temperature), n_table, width)
                     for width, count in tails)
    bleed_line = 7 * gate(bleed_device, p_table, v["w_bleed"])
    clamp_line = (3 * gate(clamp_device, p_table, v["w_clamp"]) + gate(cstack_device, p_table, v["w_cstack"])
                  + drain(p_table, v["w_cstack"], vdd - clamp_gate))

    result.currents = {"pre": pre, "steer": steer, "bleed": bleed, "bleed_reference": reference_bleed,
                       "load": load_current, "clamp_reference": clamp_current, "clamp_forward": forward,
                       "mirror": mirror_current,
                       "supply": ibias + 3 * pre + 3 * steer + reference_bleed + clamp_current + 3 * steer}
    result.voltages = {"nbias": nbias, "pre_source": common, "node": node, "steer_source": steer_source,
                       "clamp_gate": clamp_gate, "bleed_gate": vdd - bias_bleed, "up": vdd - up_gate,
                       "nm": n_gate, "clamp_high": high, "clamp_low": low}
    result.slopes = {"in": n_in, "steer": n_steer, "load": n_load, "clamp": n_clamp, "mirror_p": n_mirror_p,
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
    width = result.width_steer
    tail_ratio = point(n_table, nbias, v["w_stail"], v["l_tail"], 1.0, 0.0, temperature)["gm_id"]
    bleed_ratio = point(p_table, bias_bleed, v["w_bleed"], v["l_bleed"], bias_load, 0.0, temperature)["gm_id"]
    mirror_error_p = (transconductance(1.0, n_mirror_p, temperature)
                      * pair_offset(source, PFET, v["w_mirror"], v["l_mirror"]))
    mirror_error_n = (transconductance(1.0, n_mirror_n, temperature)
                      * pair_offset(source, NFET, v["w_mirror"], v["l_mirror"]))
    mirror_error = math.sqrt(2 * mirror_error_p ** 2 + mirror_error_n ** 2)
    result.sigma_terms = {
        "input pair":       pair_offset(source, NFET, v["w_in"], v["l_in"], 2),
        "loads":            pair_offset(source, PFET, v["w_load"], v["l_load"]) * gm_load / gm_in,
        "bleeds":           bleed * bleed_ratio * pair_offset(source, PFET, v["w_bleed"], v["l_bleed"]) / gm_in,
        "steering pair":    pair_offset(source, NFET, v["w_steer"], v["l_steer"]) / gain,
        "steering tails":   tail_ratio * pair_offset(source, NFET, v["w_stail"], v["l_tail"]) * width / gain,
        "summing mirrors":  1.5 * mirror_error * width / gain,
    }
    result.sigma_terms["mirror gain error"] = mirror_error
    return result


# ---- behavioural model ------------------------------------------------------

def preamplifier_transfer(op: Point, points: int = 201) -> tuple[np.ndarray, np.ndarray]:
    """Static output difference of a preamplifier against tanh of its input over its width.

    The tail splits as Ipre (1 +- t)/2, the bleeds take their share, and the
    diode loads carry the rest; the clamp passes its forward current times
    1 - exp(-x/UT), and that forward current grows with the higher node.
    Without the clamp the output would grow as artanh, so it is solved here
    rather than drawn as a tanh.
    """
    thermal = op.thermal
    balance = op.currents["load"]
    forward = op.currents["clamp_forward"]
    n_load, n_clamp = op.slopes["load"], op.slopes["clamp"]
    fractions = np.linspace(0.0, 1.0, points)
    outputs = np.zeros(points)
    for k, fraction in enumerate(fractions[1:], start=1):
        half = op.currents["pre"] * fraction / 2

        def excess(clamp):
            low_side, high_side = balance + half - clamp, balance - half + clamp
            carried = (forward * (balance / high_side) ** (n_load / n_clamp)
                       * (1 - (high_side / low_side) ** n_load))
            return clamp - carried

        lowest = max(0.0, half - balance) * (1 + 1e-12) + 1e-24
        clamp = brentq(excess, lowest, half, xtol=1e-22) if half > 0 else 0.0
        outputs[k] = n_load * thermal * math.log((balance + half - clamp) / (balance - half + clamp))
    return fractions, outputs


class Loop:
    """Three cells, the clamped preamplifier and steering pair each, two mirror poles and OUT."""

    def __init__(self, op: Point, boost: float = 1.0):
        self.op = op
        self.pre = op.currents["pre"] * boost
        self.steer = op.currents["steer"] * boost
        self.gain = op.gain
        self.width_pre = op.width_pre
        self.width = op.width_steer
        self.fractions, self.outputs = preamplifier_transfer(op)
        conductance = op.gm["load"] + 2 * op.gm["clamp"]
        self.conductance = conductance
        self.node = op.capacitances["preamplifier"]
        self.tau_pre = self.node / conductance
        self.tau_p = op.capacitances["summing_p"] / op.gm["mirror_p"]
        self.tau_n = op.capacitances["summing_n"] / op.gm["mirror_n"]
        self.load = op.capacitances["output"]
        self.steepest = (self.fractions[-1] - self.fractions[-2]) / (self.outputs[-1] - self.outputs[-2])
        self.output_list, self.fraction_list = self.outputs.tolist(), self.fractions.tolist()

    def derivative(self, time, state, inputs):
        # Plain floats over the three cells, because the integrator calls this
        # a million times in a sizing run and numpy's overhead dominates there.
        up, down, sink, out = state[3], state[4], state[5], state[6]
        rates, balance = [], 0.0
        for level, x in zip(inputs(time), state[0:3]):
            drive = self.pre * (math.tanh((level - out) / self.width_pre) - self.hold(x))
            rates.append(min(max(drive, -self.pre), self.pre) / self.node)
            balance += math.tanh(x / self.width)
        into_up = 0.5 * self.steer * (3 + balance)
        into_down = 0.5 * self.steer * (3 - balance)
        return rates + [(into_up - up) / self.tau_p, (into_down - down) / self.tau_p,
                        (down - sink) / self.tau_n, (up - sink) / self.load]

    def hold(self, x: float) -> float:
        """Share of the tail current that holds the preamplifier output at x.

        Past the end of the transfer the share grows along its last segment,
        which the clamp makes steep.
        """
        size = abs(x)
        outputs, fractions = self.output_list, self.fraction_list
        if size >= outputs[-1]:
            share = fractions[-1] + (size - outputs[-1]) * self.steepest
        else:
            # A trial state of the integrator can be not a number, for which
            # bisect returns the end of the list, so the index is held inside.
            k = min(max(bisect.bisect_right(outputs, size), 1), len(outputs) - 1)
            share = fractions[k - 1] + (size - outputs[k - 1]) * (fractions[k] - fractions[k - 1]) / (
                outputs[k] - outputs[k - 1])
        return share if x >= 0 else -share

    def static(self, difference: np.ndarray) -> np.ndarray:
        fraction = np.tanh(difference / self.width_pre)
        return np.sign(fraction) * np.interp(np.abs(fraction), self.fractions, self.outputs)

    def settled(self, levels, out: float) -> np.ndarray:
        x = self.static(np.asarray(levels, dtype=float) - out)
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

def step_overshoot(loop: Loop) -> float:
    """Worst overshoot in % of a 20 mV step on the median input and on a triple tie."""
    overshoot = 0.0
    for levels, moved in (((0.8, 1.65, 2.5), {1}), ((1.65, 1.65, 1.65), {0, 1, 2})):
        time, out, final, before = step_response(loop, levels, moved, OVERSHOOT_STEP, 400e-6)
        overshoot = max(overshoot, 100 * max(0.0, (out.max() - final) / (final - before)))
    return overshoot


def static_errors(loop: Loop, op: Point) -> tuple[float, float]:
    """Worst |OUT - median| of the separated triples, and of the ties."""
    separated = max(abs(loop.output(triple) - sorted(triple)[1]) for triple in STATIC_TRIPLES)
    ties = ((0.8, 0.8, 2.5), (2.5, 2.5, 0.8), (1.65, 1.65, 0.8), (1.65, 1.65, 2.5))
    tie = max(abs(loop.output(triple) - sorted(triple)[1]) for triple in ties)
    return separated, tie


def tracking_error(loop: Loop) -> float:
    """Peak |OUT - median| of the tracking bench: three sines over its window."""
    def inputs(time):
        return [TRACK_CENTRE + TRACK_AMPLITUDE * math.sin(2 * math.pi * (frequency * time + phase / 360))
                for frequency, phase in zip(TRACK_FREQUENCY, TRACK_PHASE)]
    time, states = loop.run(inputs, 0.0, TRACK_STOP, step=1e-6)
    ideal = np.array([sorted(inputs(t))[1] for t in time])
    kept = time >= TRACK_START
    return float(np.max(np.abs(states[6][kept] - ideal[kept])))


HANDOVER_PHASES = (0.0, 15.0, 30.0, 45.0, 60.0)


def handover_error(loop: Loop, frequency: float | None = None, phases=HANDOVER_PHASES) -> float:
    """Peak |OUT - median| where the median passes from a rising sine to a falling one.

    The median input x rises from its trough through the centre, where it moves
    at 2 pi f times the amplitude, and a falling input y, the mirror image of x
    about the crossing, takes over at a phase past the centre. The third input
    stays beyond both, so OUT slews with one cell against two and then has to
    reverse. Both senses are run (third input below or above, median turning
    down or up), and the worst crossing phase is kept.
    """
    frequency = frequency or max(TRACK_FREQUENCY)
    omega, amplitude, centre = 2 * math.pi * frequency, TRACK_AMPLITUDE, TRACK_CENTRE
    quarter = 0.25 / frequency
    worst = 0.0
    for sense in (1.0, -1.0):
        third = centre - sense * 1.2 * amplitude
        for phase in phases:
            crossing = math.radians(phase) / omega

            def inputs(time):
                return [centre + sense * amplitude * math.sin(omega * time),
                        centre + sense * amplitude * math.sin(omega * (2 * crossing - time)), third]

            time, states = loop.run(inputs, -quarter, crossing + quarter / 2, step=1e-6)
            ideal = np.array([sorted(inputs(t))[1] for t in time])
            worst = max(worst, float(np.max(np.abs(states[6] - ideal))))
    return worst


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
    overshoot = step_overshoot(loop)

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
    result["handover_error_mv"] = handover_error(loop) * 1e3
    if tracking:
        result["tracking_error_mv"] = tracking_error(loop) * 1e3
    return result
