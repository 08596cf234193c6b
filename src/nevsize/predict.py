# -----------------------------------------------------------------------------
# predict.py  closed-form predictions for a sized median3
# -----------------------------------------------------------------------------
import bisect
import math
from dataclasses import dataclass, field
from functools import cached_property, lru_cache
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
STARTUP_BAND    = 0.01
STARTUP_WINDOW  = 300e-6
SUPPLY_SPAN     = 1e-6
# cases of the start-up bench: inputs, and OUT as EN rises
STARTUP_CASES   = {
    "c2":  ((0.8, 2.4, 2.5), 2.4),
    "c3":  ((0.8, 2.4, 2.5), 0.0),
    "c4u": ((0.8, 2.4, 2.5), 0.9),
    "c4d": ((0.8, 0.9, 2.5), 2.4),
    "c5u": ((2.4, 2.4, 2.4), 0.9),
    "c5d": ((0.9, 0.9, 0.9), 2.4),
    "c9":  ((0.8, 0.85, 2.5), 2.4),
    "c10": ((0.8, 0.85, 2.5), 0.9),
    "c11": ((1.2, 1.225, 1.5), 0.9),
    "c12": ((1.2, 1.275, 1.5), 0.9),
    "c13": ((0.8, 0.9, 2.5), 2.5),
    "c15": ((0.8, 2.4, 2.5), 0.0),
    "c16": ((0.8, 2.45, 2.5), 0.0),
}
# Cases that can set the largest supply average: long slews with the up
# assist and the triple ties. The down assist draws nothing from VDD.
SUPPLY_CASES    = ("c3", "c4u", "c5u", "c5d", "c11", "c12")
# lowest share of their current at which the mirror poles are integrated
SMALLEST_SHARE  = 1e-6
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


# ---- bias lines -------------------------------------------------------------

@dataclass
class Line:
    """A bias line woken from its drift level by a kick and then by its reference current.

    Its gates are listed as (W, L, count) of one device type, and its gate
    voltage is VGS of those devices (VSG for p-type), 0 V in the drift state.
    """
    table: tables.Table
    gates: list
    fixed: float
    level: float
    kick: float
    current: float
    slope: float
    vdd: float
    temperature: float

    @cached_property
    def charge(self) -> tuple[np.ndarray, np.ndarray]:
        """Charge on the line from 0 V, the table gate capacitance integrated over VGS."""
        voltages, total = None, None
        for width, length, count in self.gates:
            curve = self.table.curve(clip(self.table, "length", length), 0.5, 0.0, self.temperature,
                                     width=clip(self.table, "width", width))
            kept = curve.vgs >= -1e-9
            voltages = curve.vgs[kept]
            capacitance = count * curve["cgg"][kept]
            steps = np.concatenate([[0.0], np.cumsum(np.diff(voltages) * (capacitance[1:] + capacitance[:-1]) / 2)])
            total = steps if total is None else total + steps
        return voltages, total + self.fixed * voltages

    def capacitance(self) -> float:
        voltages, charge = self.charge
        return float(np.interp(self.level, voltages, np.gradient(charge, voltages)))

    def kicked(self) -> float:
        """Level after the kick, where the kick MIM has handed its charge to the line.

        A kick past the operating point is drained by the line's own diode
        during the edge of ENB, so the level is held to the operating point.
        """
        voltages, charge = self.charge
        return min(float(np.interp(0.0, charge - self.kick * (self.vdd - voltages), voltages)), self.level)

    def wake_capacitance(self) -> float:
        """Capacitance that the reference current charges from the kicked level to the operating point."""
        voltages, charge = self.charge
        start = self.kicked()
        if abs(self.level - start) < 1e-6:
            return self.capacitance() + self.kick
        rise = np.interp(self.level, voltages, charge) - np.interp(start, voltages, charge)
        return float(rise / (self.level - start)) + self.kick

    def wake(self, thermal: float) -> "Wake":
        return Wake(self.wake_capacitance(), self.current, self.level - self.kicked(), self.slope, thermal)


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
    boost: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)

    @property
    def temperature(self) -> float:
        return self.corner.temp

    @property
    def thermal(self) -> float:
        return fit.thermal_voltage(self.corner.temp)


REQUIRED = ("w_in", "l_in", "w_load", "l_load", "w_bleed", "l_bleed", "w_clamp", "l_clamp", "w_steer",
            "l_steer", "w_ptail", "w_stail", "l_tail", "w_nbias", "w_pbleed", "w_cstack", "l_cstack",
            "w_csink", "w_switch", "l_switch", "w_mirror", "l_mirror", "w_mcas", "l_mcas", "w_comp", "l_comp",
            "w_sense", "l_sense", "w_acas", "l_acas", "w_atail", "l_atail", "w_unit", "l_unit", "w_nu", "w_nug",
            "l_pe", "l_ng", "l_copy", "l_leak", "l_out", "w_ngo", "l_lim", "w_feed", "w_nlim", "l_nlim",
            "w_timer", "w_tsink", "w_kick_n", "w_kick_p", "l_vlim", "l_mlim", "w_idle", "w_dump")

# Devices of the start-up boost drawn at fixed sizes (W, L), which the
# parameter file does not name.
PULLUP_DEVICE  = (1.0, 20.0)
LATCH_DEVICE   = (1.0, 4.0)
TRIP_DEVICE    = (1.0, 1.0)
DUMP_DEVICE    = (1.0, 1.0)
IDLE_RESET     = (1.0, 1.0)
COPY_TAIL      = (2.0, 2.0)
DOWN_COPY      = (2.0, 1.0)
# idle end: XIC copies one unit of DNS into the diode XID, XIS mirrors it
# and XII passes it from TM while IDLE is high
IDLE_COPY      = (1.0, 8.0)
IDLE_MIRROR    = (1.0, 4.0)
IDLE_SINK      = (2.0, 4.0)
IDLE_SWITCH    = (1.0, 1.0)
SWITCH_WIDTH   = 1.0
NARROW_WIDTH   = 0.42
# The reversal dumps the timer through two devices in series, and is taken
# as set when they can empty TM within this time.
DUMP_TIME      = 1e-6


def operating_point(values: dict, ibias: float, load: float, corner_name: str = "tt",
                    vdd: float | None = None, source: Data | None = None,
                    level: float = 1.65, boost: bool = True, nbias_loads: tuple = ()) -> Point:
    """Bias, currents, capacitances and slopes of median3 at one corner.

    The start-up boost takes a third of the time, and boost=False leaves out
    all of it but its load on OUT and its two assist limits. nbias_loads are
    the (width, length, count) gates that other blocks hang on NBIAS.
    """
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

    def tail(width, vds, length=v["l_tail"]):
        return ibias * point(n_table, nbias, width, length, vds, 0.0, temperature)["id"] / reference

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
    clamp_line = (3 * gate(clamp_device, p_table, v["w_clamp"]) + gate(cstack_device, p_table, v["w_cstack"])
                  + drain(p_table, v["w_cstack"], vdd - clamp_gate))

    def gate_at(table, vgs, width, length, sides=2, vsb=0.0):
        return gate(point(table, vgs, width, length, 0.5, vsb, temperature), table, width, sides)

    # ---- start-up boost: sense pairs, OUT and the assist limits ------------

    # sense pairs at balance; each tail is a self-cascode, taken as one device
    sense_length = v["l_atail"] + v["l_acas"] * v["w_atail"] / v["w_acas"]
    sense_source = level - 0.6
    for _ in range(4):
        sense = tail(v["w_atail"], sense_source, sense_length)
        sense_source = level - gate_voltage(n_table, sense / 2, v["w_sense"], v["l_sense"], 1.0, sense_source,
                                            temperature)
    unit, unit_length = v["w_unit"], v["l_unit"]
    sense_gates = 3 * gate_at(n_table, level - sense_source, v["w_sense"], v["l_sense"], vsb=sense_source)
    output += sense_gates + drain(p_table, unit, vdd - level, count=6) + drain(n_table, v["w_ngo"], level)

    # Seven units copy the PBST diode that XBF feeds, and XLD sinks on NBA.
    # The pull-up of TMB, starved by PB, draws while the boost runs.
    feed_gate = 0.6
    for _ in range(3):
        feed = tail(v["w_feed"], vdd - feed_gate)
        feed_gate = diode_voltage(p_table, feed, unit, v["l_lim"], 0.0, temperature)
    starve = point(p_table, bias_bleed, *PULLUP_DEVICE, 1.0, 0.0, temperature)["id"]

    # Arrival detector: XVL limits the replica XVE of the up outputs and XAS
    # the memory copy XRE, and XVP, also a copy of PBST, is the idle reference.
    arrival_limit = point(p_table, feed_gate, unit, v["l_vlim"], 1.0, 0.0, temperature)["id"]
    memory_limit = point(p_table, feed_gate, unit, v["l_mlim"], 1.0, 0.0, temperature)["id"]
    idle_reference = point(p_table, feed_gate, unit, unit_length, 1.0, 0.0, temperature)["id"]

    result.currents = {"pre": pre, "steer": steer, "bleed": bleed, "bleed_reference": reference_bleed,
                       "load": load_current, "clamp_reference": clamp_current, "clamp_forward": forward,
                       "mirror": mirror_current,
                       "supply": ibias + 3 * pre + 3 * steer + reference_bleed + clamp_current + 3 * steer,
                       "sense": sense, "feed": feed, "assist_up": 7 * feed,
                       "assist_down": tail(v["w_nlim"], 1.0, v["l_nlim"]), "starve": starve,
                       "arrival_limit": arrival_limit, "memory_limit": memory_limit, "idle_reference": idle_reference,
                       "dump": tail(v["w_dump"], 0.5)}
    result.voltages = {"nbias": nbias, "pre_source": common, "node": node, "steer_source": steer_source,
                       "clamp_gate": clamp_gate, "bleed_gate": vdd - bias_bleed, "up": vdd - up_gate,
                       "nm": n_gate, "clamp_high": high, "clamp_low": low, "sense_source": sense_source}
    result.slopes = {"in": n_in, "steer": n_steer, "load": n_load, "clamp": n_clamp, "mirror_p": n_mirror_p,
                     "mirror_n": n_mirror_n}
    result.gm = {"in": gm_in, "steer": gm_steer, "load": gm_load, "clamp": clamp_conductance,
                 "mirror_p": gm_mirror_p, "mirror_n": gm_mirror_n}
    result.capacitances = {"output": output, "compensation": compensation, "gates_on_output": gates_on_output,
                           "preamplifier": preamplifier, "summing_p": summing_p, "summing_n": summing_n,
                           "clamp_line": clamp_line, "sense_gates": sense_gates}

    # ---- start-up boost: comparators, timer and wake-up ----------------------

    def add_boost():
        n_sense = slope_factor(source, n_table, sense / 2, v["w_sense"], v["l_sense"], 1.0, sense_source,
                               temperature)

        # Sense mirrors and comparators, at the sense current of a balanced
        # input through each diode. Every copy is taken at its own VDS.
        summed = 1.5 * sense
        sum_gate = diode_voltage(p_table, summed / 2, unit, unit_length, 0.0, temperature)
        nu_gate = diode_voltage(n_table, summed, v["w_nu"], unit_length, 0.0, temperature)
        e_gate = diode_voltage(p_table, sense, unit, v["l_pe"], 0.0, temperature)
        g_gate = diode_voltage(n_table, sense, unit, v["l_ng"], 0.0, temperature)

        def p_copy(vds):
            return (point(p_table, sum_gate, unit, unit_length, vds, 0.0, temperature)["id"]
                    / point(p_table, sum_gate, unit, unit_length, sum_gate, 0.0, temperature)["id"])

        def n_copy(width, vds):
            return (point(n_table, nu_gate, width, unit_length, vds, 0.0, temperature)["id"]
                    / point(n_table, nu_gate, v["w_nu"], unit_length, nu_gate, 0.0, temperature)["id"])

        e_diode = point(p_table, e_gate, unit, v["l_pe"], e_gate, 0.0, temperature)
        g_diode = point(n_table, g_gate, unit, v["l_ng"], g_gate, 0.0, temperature)
        n_e = slope_factor(source, p_table, sense, unit, v["l_pe"], e_gate, 0.0, temperature)
        n_g = slope_factor(source, n_table, sense, unit, v["l_ng"], g_gate, 0.0, temperature)

        # timer: XTS empties TM until XTN no longer holds TMB against the starved pull-up
        timer_sink = tail(v["w_tsink"], vdd / 2)
        trip = gate_voltage(n_table, starve, *TRIP_DEVICE, vdd / 2, 0.0, temperature)
        timer = (mim(source, v["w_timer"], v["w_timer"], where.cap) + gate_at(n_table, trip, *TRIP_DEVICE)
                 + gate_at(n_table, vdd - nbias, SWITCH_WIDTH, 1.0, vsb=nbias) + drain(p_table, SWITCH_WIDTH, 0.5)
                 + drain(n_table, v["w_tsink"], vdd / 2) + drain(n_table, NARROW_WIDTH, vdd / 2)
                 + drain(n_table, DUMP_DEVICE[0], vdd / 2, count=3) + drain(n_table, IDLE_SWITCH[0], vdd / 2))

        # reversal memories AME and AMG, charged by the comparator copies
        # against a leak on NBA; XRT on NBA limits the copy of G
        set_level = gate_voltage(n_table, timer * vdd / DUMP_TIME, *DUMP_DEVICE, 1.0, 0.0, temperature)
        dump = result.currents["dump"]
        armed_level = gate_voltage(n_table, dump, *DUMP_DEVICE, 1.0, 0.0, temperature)
        memory = (gate_at(n_table, set_level, *DUMP_DEVICE) + gate_at(n_table, armed_level, *DUMP_DEVICE)
                  + drain(p_table, unit, 1.0) + drain(n_table, NARROW_WIDTH, 1.0, count=2))

        # IDLE: XVN copies the replica current in ND, XVG replicates one
        # unit of the down output, and XVP holds the node up when both stop
        idle_reference = result.currents["idle_reference"]
        nd_gate = diode_voltage(n_table, idle_reference * unit / v["w_idle"], unit, v["l_out"], 0.0, temperature)
        idle_gain = (point(n_table, nd_gate, v["w_idle"], v["l_out"], 1.0, 0.0, temperature)["id"]
                     / point(n_table, nd_gate, unit, v["l_out"], nd_gate, 0.0, temperature)["id"])
        node_idle = (drain(n_table, v["w_idle"], armed_level) + drain(n_table, unit, armed_level)
                     + drain(p_table, unit, vdd - armed_level) + drain(p_table, IDLE_RESET[0], vdd - armed_level)
                     + gate_at(n_table, armed_level, *DUMP_DEVICE) + gate_at(n_table, armed_level, *IDLE_SWITCH))

        # sense mirror and comparator nodes
        sum_unit = point(p_table, sum_gate, unit, unit_length, sum_gate, 0.0, temperature)

        # idle end: XIC carries idle_copy times the DNS sum, and XIS sinks
        # idle_drain times it from TM through XII
        idle_copy = point(p_table, sum_gate, *IDLE_COPY, vdd / 2, 0.0, temperature)["id"] / sum_unit["id"] / 2
        ic_gate = diode_voltage(n_table, idle_copy * summed, *IDLE_MIRROR, 0.0, temperature)
        idle_drain = idle_copy * (point(n_table, ic_gate, *IDLE_SINK, vdd / 2, 0.0, temperature)["id"]
                                  / point(n_table, ic_gate, *IDLE_MIRROR, ic_gate, 0.0, temperature)["id"])
        sense_drains = drain(n_table, v["w_sense"], vdd - sum_gate - sense_source, count=3)
        node_nu = (gate_at(n_table, nu_gate, v["w_nu"], unit_length, sides=1)
                   + gate_at(n_table, nu_gate, v["w_nu"], unit_length)
                   + gate_at(n_table, nu_gate, v["w_nug"], unit_length)
                   + drain(n_table, v["w_nu"], nu_gate) + drain(p_table, unit, vdd - nu_gate, count=2))
        node_e = (7 * gate_at(p_table, e_gate, unit, v["l_out"]) + gate(e_diode, p_table, unit, sides=1)
                  + gate_at(p_table, e_gate, unit, v["l_copy"]) + drain(p_table, unit, e_gate, count=4)
                  + drain(n_table, v["w_nu"], vdd - e_gate) + drain(p_table, SWITCH_WIDTH, e_gate, count=2))
        node_g = (gate_at(n_table, g_gate, v["w_ngo"], v["l_out"]) + gate_at(n_table, g_gate, unit, v["l_out"])
                  + gate(g_diode, n_table, unit, sides=1)
                  + gate_at(n_table, g_gate, *DOWN_COPY) + drain(n_table, v["w_nug"], g_gate)
                  + drain(p_table, unit, vdd - g_gate, count=2) + drain(n_table, unit, g_gate)
                  + drain(n_table, SWITCH_WIDTH, g_gate) + drain(n_table, NARROW_WIDTH, g_gate))

        # Wake-up: the kicks, then IBIAS into NBIAS and the bleed reference
        # out of PB. NBIAS carries NBA through XBP while the boost runs.
        tails = [(v["w_ptail"], 3), (v["w_stail"], 3), (v["w_nbias"], 1), (v["w_pbleed"], 1), (v["w_csink"], 1)]
        nbias_gates = [(width, v["l_tail"], count) for width, count in tails] + [
            (v["w_atail"], v["l_atail"], 3), (v["w_acas"], v["l_acas"], 3), (v["w_feed"], v["l_tail"], 1),
            (v["w_nlim"], v["l_nlim"], 1), (v["w_tsink"], v["l_tail"], 1), (NARROW_WIDTH, v["l_leak"], 2),
            (v["w_dump"], v["l_tail"], 1),
            (COPY_TAIL[0], COPY_TAIL[1], 1), *nbias_loads]
        nbias_fixed = (sum(2 * count * overlap(source, n_table, width) for width, _, count in nbias_gates)
                       + drain(n_table, SWITCH_WIDTH, nbias, count=4) + drain(n_table, NARROW_WIDTH, nbias))
        bleed_gates = [(v["w_bleed"], v["l_bleed"], 7), (*PULLUP_DEVICE, 1), (*LATCH_DEVICE, 1)]
        bleed_fixed = (sum(2 * count * overlap(source, p_table, width) for width, _, count in bleed_gates)
                       + drain(p_table, SWITCH_WIDTH, bias_bleed) + drain(p_table, v["w_bleed"], bias_bleed)
                       + drain(n_table, v["w_pbleed"], vdd - bias_bleed))
        kick_n = mim(source, v["w_kick_n"], v["w_kick_n"], where.cap)
        kick_p = mim(source, v["w_kick_p"], v["w_kick_p"], where.cap)
        n_nbias = slope_factor(source, n_table, ibias, v["w_nbias"], v["l_tail"], nbias, 0.0, temperature)
        n_pb = slope_factor(source, p_table, reference_bleed, v["w_bleed"], v["l_bleed"], bias_bleed, 0.0,
                            temperature)

        # preamplifier with its bleeds off, while PB is still near VDD
        unbled_bias = diode_voltage(p_table, pre / 2, v["w_load"], v["l_load"], 0.0, temperature)
        unbled_forward = point(p_table, vdd - unbled_bias - clamp_gate, v["w_clamp"], v["l_clamp"], 1.0,
                               unbled_bias, temperature)["id"]

        result.currents.update({
            "timer_sink": timer_sink, "leak": tail(NARROW_WIDTH, 1.0, v["l_leak"]),
            "copy_limit": tail(COPY_TAIL[0], 1.0, COPY_TAIL[1])})
        result.voltages.update({"trip": trip, "set": set_level, "armed": armed_level})
        result.slopes.update({
            "sense": n_sense, "node_e": n_e, "node_g": n_g, "nbias": n_nbias, "bleed_line": n_pb,
            "node_sum": slope_factor(source, p_table, summed / 2, unit, unit_length, sum_gate, 0.0, temperature),
            "node_nu": slope_factor(source, n_table, summed, v["w_nu"], unit_length, nu_gate, 0.0, temperature)})
        result.capacitances.update({
            "nbias_line": nbias_fixed + sum(count * point(n_table, nbias, width, length, 0.5, 0.0, temperature)["cgg"]
                                            for width, length, count in nbias_gates),
            "bleed_line": bleed_fixed + sum(count * point(p_table, bias_bleed, width, length, 0.5, 0.0,
                                                          temperature)["cgg"]
                                            for width, length, count in bleed_gates),
            "node_ups": (2 * gate(sum_unit, p_table, unit, sides=1) + 2 * gate(sum_unit, p_table, unit)
                         + sense_drains + drain(p_table, unit, sum_gate, count=2)),
            "node_dns": (2 * gate(sum_unit, p_table, unit, sides=1) + 5 * gate(sum_unit, p_table, unit)
                         + gate_at(p_table, sum_gate, *IDLE_COPY) + sense_drains
                         + drain(p_table, unit, sum_gate, count=2)),
            "node_nu": node_nu, "node_e": node_e, "node_g": node_g, "timer": timer, "memory": memory,
            "idle": node_idle,
            "kick_n": kick_n, "kick_p": kick_p})
        result.lines = {
            "nbias": Line(n_table, nbias_gates, nbias_fixed, nbias, kick_n, ibias, n_nbias, vdd, temperature),
            "pb": Line(p_table, bleed_gates, bleed_fixed, bias_bleed, kick_p, reference_bleed, n_pb, vdd,
                       temperature)}
        result.boost = {
            "width":       2 * n_sense * thermal,
            "nu_copy":     p_copy(vdd - nu_gate),
            "e_sink":      n_copy(v["w_nu"], vdd - e_gate),
            "e_source":    1.5 * p_copy(e_gate),
            "g_source":    p_copy(vdd - g_gate),
            "down_ratio":  n_copy(v["w_nug"], g_gate),
            "gain_up":     6 * point(p_table, e_gate, unit, v["l_out"], 1.0, 0.0, temperature)["id"] / e_diode["id"],
            "gain_down":   (point(n_table, g_gate, v["w_ngo"], v["l_out"], 1.0, 0.0, temperature)["id"]
                            / g_diode["id"]),
            "copy_up":     point(p_table, e_gate, unit, v["l_copy"], 1.0, 0.0, temperature)["id"] / e_diode["id"],
            "copy_down":   point(n_table, g_gate, *DOWN_COPY, 1.0, 0.0, temperature)["id"] / g_diode["id"],
            "replica_up":  point(p_table, e_gate, unit, v["l_out"], 1.0, 0.0, temperature)["id"] / e_diode["id"],
            "replica_down": point(n_table, g_gate, unit, v["l_out"], 1.0, 0.0, temperature)["id"] / g_diode["id"],
            "idle_gain":   idle_gain,
            "idle_copy":   idle_copy,
            "idle_drain":  idle_drain,
            "floor_sum":   p_table.floor(unit_length, 2 * unit),
            "floor_nu":    n_table.floor(unit_length, v["w_nu"]),
            "floor_e":     sense * math.exp(-e_gate / (n_e * thermal)),
            "floor_g":     sense * math.exp(-g_gate / (n_g * thermal)),
            "timer":       timer * (vdd - trip) / timer_sink,
            "clamp_wake":  clamp_line * (upper + lower) / clamp_current,
            "unbled":      {"balance": pre / 2, "forward": unbled_forward,
                            "n_load": slope_factor(source, p_table, pre / 2, v["w_load"], v["l_load"], unbled_bias,
                                                   0.0, temperature),
                            "n_clamp": slope_factor(source, p_table, unbled_forward, v["w_clamp"], v["l_clamp"], 1.0,
                                                    unbled_bias, temperature)},
        }

    if boost:
        add_boost()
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

def preamplifier_transfer(op: Point, points: int = 201, balance: float | None = None, forward: float | None = None,
                          n_load: float | None = None, n_clamp: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Static output difference of a preamplifier against tanh of its input over its width.

    The tail splits as Ipre (1 +- t)/2, the bleeds take their share, and the
    diode loads carry the rest; the clamp passes its forward current times
    1 - exp(-x/UT), and that forward current grows with the higher node.
    Without the clamp the output would grow as artanh, so it is solved here
    rather than drawn as a tanh. The loads, clamp and their slopes can be
    given for another state of the bias lines.
    """
    thermal = op.thermal
    balance = balance or op.currents["load"]
    forward = forward or op.currents["clamp_forward"]
    n_load, n_clamp = n_load or op.slopes["load"], n_clamp or op.slopes["clamp"]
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

    def __init__(self, op: Point):
        self.op = op
        self.pre = op.currents["pre"]
        self.steer = op.currents["steer"]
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
        self.shape = (self.output_list, self.fraction_list, self.steepest)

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

    def hold(self, x: float, shape: tuple | None = None) -> float:
        """Share of the tail current that holds the preamplifier output at x.

        Past the end of the transfer the share grows along its last segment,
        which the clamp makes steep. Another transfer can be given as shape.
        """
        size = abs(x)
        outputs, fractions, steepest = shape or self.shape
        if size >= outputs[-1]:
            share = fractions[-1] + (size - outputs[-1]) * steepest
        else:
            # A trial state of the integrator can be not a number, for which
            # bisect returns the end of the list, so the index is held inside.
            k = min(max(bisect.bisect_right(outputs, size), 1), len(outputs) - 1)
            share = fractions[k - 1] + (size - outputs[k - 1]) * (fractions[k] - fractions[k - 1]) / (
                outputs[k] - outputs[k - 1])
        return share if x >= 0 else -share

    def boosted(self, time, state, levels, assist: "Assist", bled: bool, running: bool):
        """Rates of the loop while the bias lines wake, with the assist of the start-up boost.

        The state holds the loop, then the logarithms of the currents in the
        diodes UPS, DNS, NU, XED and XGD, then the reversal memories AME and
        AMG, then the time that the idle end has taken from the timer.
        """
        scale = assist.wake.share(time)
        pre, steer = self.pre * scale, self.steer * scale
        shape = self.shape if bled else assist.shape
        up, down, sink, out = state[3], state[4], state[5], state[6]
        rates, balance = [], 0.0
        for level, x in zip(levels, state[0:3]):
            drive = pre * (math.tanh((level - out) / self.width_pre) - self.hold(x, shape))
            rates.append(min(max(drive, -pre), pre) / self.node)
            balance += math.tanh(x / self.width)

        # mirror poles slow down with their current
        pole = max(scale, SMALLEST_SHARE)
        rates += [pole * (0.5 * steer * (3 + balance) - up) / self.tau_p,
                  pole * (0.5 * steer * (3 - balance) - down) / self.tau_p, pole * (down - sink) / self.tau_n]

        if not running:
            return rates + [(up - sink) / self.load] + [0.0] * 8
        rising, falling = assist.senses(levels, out, scale)
        ups, dns, nu, e_current, g_current = (math.exp(min(level, 0.0)) for level in state[7:12])

        # Every diode node stops at its rail, and the memories between the
        # rails as their devices lose VDS. Each is eased into its rail rather
        # than clipped, which the integrator would chatter on.
        drives = (rising - ups, falling - dns, assist.nu_copy * ups - nu,
                  assist.e_sink * nu - assist.e_source * dns - e_current,
                  assist.g_source * dns - assist.down_ratio * nu - g_current)
        nodes = [assist.eased(drive, level - floor) / charge
                 for drive, level, floor, charge in zip(drives, state[7:12], assist.floors, assist.charges)]
        push = series(assist.gain_up * e_current, assist.limit_up * scale)
        pull = series(assist.gain_down * g_current, assist.limit_down * scale)
        leak = assist.leak * scale
        copies = (assist.shared(e_current, scale)[0], min(assist.copy_down * g_current, assist.copy_limit * scale))
        memories = [(current * assist.headroom(assist.vdd - level) - leak * assist.headroom(level)) / assist.memory
                    for level, current in zip(state[12:14], copies)]
        return rates + [(up - sink + push - pull) / self.load] + nodes + memories + [
            assist.idle_spend(e_current, g_current, dns, scale)]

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


# ---- start-up ---------------------------------------------------------------

class Wake:
    """Share of its operating current that a bias line carries after the kick.

    The line is charged by its reference current I into its diode, which
    takes I exp((V - Vop)/(n UT)), so the share rises as a logistic that is
    half way at C (Vop - Vkick)/I. A kick past the operating point starts
    the share above one.
    """

    def __init__(self, capacitance: float, current: float, swing: float, slope: float, thermal: float):
        self.time = capacitance * swing / current
        self.rate = current / (capacitance * slope * thermal)
        start = swing / (slope * thermal)
        self.ahead = start > 0
        self.offset = math.log(math.expm1(start)) if self.ahead else math.expm1(start)

    def share(self, time: float) -> float:
        if self.ahead:
            exponent = self.offset - self.rate * time
            return 0.0 if exponent > 700 else 1.0 / (1.0 + math.exp(exponent))
        return 1.0 / (1.0 + self.offset * math.exp(-self.rate * time))

    def shares(self, time: np.ndarray) -> np.ndarray:
        if self.ahead:
            return 1.0 / (1.0 + np.exp(np.minimum(self.offset - self.rate * time, 700.0)))
        return 1.0 / (1.0 + self.offset * np.exp(-self.rate * time))


class Assist:
    """The start-up boost of one operating point: wake-up, sense pairs, comparators, limits and timer."""

    def __init__(self, op: Point, loop: Loop):
        boost, currents, capacitances = op.boost, op.currents, op.capacitances
        thermal = op.thermal
        self.op = op
        self.vdd = op.vdd
        self.thermal = thermal
        self.wake = op.lines["nbias"].wake(thermal)
        self.pb_wake = op.lines["pb"].wake(thermal)
        self.bled_at = max(self.wake.time, 0.0) + max(self.pb_wake.time, 0.0)
        self.timer_end = max(boost["timer"] + self.wake.time, 0.0)
        fractions, outputs = preamplifier_transfer(op, **boost["unbled"])
        fractions, outputs = fractions.tolist(), outputs.tolist()
        self.shape = (outputs, fractions, (fractions[-1] - fractions[-2]) / (outputs[-1] - outputs[-2]))
        self.sense = currents["sense"]
        self.width = boost["width"]
        self.down_ratio = boost["down_ratio"]
        self.gain_up, self.gain_down = boost["gain_up"], boost["gain_down"]
        self.copy_up, self.copy_down = boost["copy_up"], boost["copy_down"]
        self.limit_up, self.limit_down = currents["assist_up"], currents["assist_down"]
        self.leak = currents["leak"]
        self.copy_limit = currents["copy_limit"]
        self.nu_copy, self.e_sink, self.e_source = boost["nu_copy"], boost["e_sink"], boost["e_source"]
        self.g_source = boost["g_source"]
        self.floors = [math.log(boost[name]) for name in ("floor_sum", "floor_sum", "floor_nu", "floor_e", "floor_g")]
        self.charges = [capacitances[node] * op.slopes[slope] * thermal
                        for node, slope in (("node_ups", "node_sum"), ("node_dns", "node_sum"), ("node_nu", "node_nu"),
                                            ("node_e", "node_e"), ("node_g", "node_g"))]
        self.memory = capacitances["memory"]
        self.set_level = op.voltages["set"]
        self.armed_level = op.voltages["armed"]
        self.replica_up, self.replica_down = boost["replica_up"], boost["replica_down"]
        self.idle_gain = boost["idle_gain"]
        self.idle_copy, self.idle_drain = boost["idle_copy"], boost["idle_drain"]
        self.arrival_limit, self.idle_reference = currents["arrival_limit"], currents["idle_reference"]
        self.memory_limit = currents["memory_limit"]
        self.dump, self.timer_sink = currents["dump"], currents["timer_sink"]
        self.idle_delay = capacitances["idle"] * self.armed_level / self.idle_reference
        self.fastest = min(loop.tau_pre, loop.tau_p, loop.tau_n, min(self.charges) / self.sense)

    def shared(self, e_current, scale):
        """Memory copy XRE over the limit XAS and replica XVE of the up output over XVL."""
        return (series(self.copy_up * e_current, self.memory_limit * scale),
                series(self.replica_up * e_current, self.arrival_limit * scale))

    def activity(self, e_current, g_current, scale):
        """Current that pulls IDLE down: the mirrored replica of the up outputs and that of the down output."""
        return self.idle_gain * self.shared(e_current, scale)[1] + self.replica_down * g_current

    def idle_spend(self, e_current, g_current, dns, scale) -> float:
        """Timer time that the idle end takes per second: XIS sinks its copy of DNS from TM while IDLE is high.

        IDLE is taken as open in proportion to how far the activity has
        fallen below the idle reference.
        """
        reference = self.idle_reference * max(scale, SMALLEST_SHARE)
        opened = min(max(1.0 - self.activity(e_current, g_current, scale) / reference, 0.0), 1.0)
        return self.idle_drain * dns * opened / self.timer_sink

    def arrived(self, time: float, state) -> float:
        """Positive once a reversal memory can open the dump and IDLE is no longer pulled down."""
        e_current, g_current = (math.exp(min(level, 0.0)) for level in state[10:12])
        scale = self.wake.share(time)
        idle = self.idle_reference * scale - self.activity(e_current, g_current, scale)
        return min(max(state[12], state[13]) - self.armed_level, idle / self.idle_reference)

    def arrival_end(self, time: float, spent: float = 0.0) -> float:
        """End of the boost after the arrival: IDLE rises, then XRC empties what is left of TM with XTS.

        spent is the timer time that the idle end has already taken.
        """
        left = max(self.timer_end - time - spent, 0.0)
        return time + self.idle_delay + left * self.timer_sink / (self.timer_sink + self.dump)

    def senses(self, levels, out: float, scale: float) -> tuple[float, float]:
        """Currents into UPS and DNS from the three sense pairs."""
        current = self.sense * scale
        rising = sum(0.5 * current * (1 + math.tanh((level - out) / self.width)) for level in levels)
        return rising, 3 * current - rising

    def eased(self, drive: float, above: float) -> float:
        """Drive of a comparator diode, fading as its node reaches the rail."""
        return drive if drive >= 0 else drive * -math.expm1(-max(above, 0.0))

    def headroom(self, vds: float) -> float:
        """Saturation of a weak-inversion drain current, 1 - exp(-VDS/UT)."""
        return -math.expm1(-max(vds, 0.0) / self.thermal)

    def first(self, out: float) -> list[float]:
        """Drift state at EN: UPS and DNS at VDD, NU at 0 V and E and G at their rails, so every diode
        starts at its floor and turns on as the sense tails charge its node."""
        return [0.0] * 6 + [out] + list(self.floors) + [0.0, 0.0, 0.0]

    def supply(self, time: np.ndarray, states: np.ndarray, levels, running: np.ndarray) -> np.ndarray:
        """Supply current of median3 with the boost over a transient."""
        op = self.op
        scale = self.wake.shares(time)
        ups, dns, nu, e_current, g_current = np.exp(np.minimum(states[7:12], 0.0))
        push = series(self.gain_up * e_current, self.limit_up * scale)
        starve = np.where(time >= self.bled_at, op.currents["starve"], 0.0)
        copy = np.minimum(self.copy_down * g_current, self.copy_limit * scale)
        memory, replica = self.shared(e_current, scale)
        idle = series(self.idle_gain * replica + self.replica_down * g_current, self.idle_reference * scale)
        boost = boost_supply(op, scale, self.nu_copy * ups, self.e_sink * nu, self.g_source * dns,
                             copy + memory + replica + idle + self.idle_copy * dns, push, starve)
        return op.ibias + scale * (op.currents["supply"] - op.ibias) + np.where(running, boost, 0.0)


def series(drive, limit):
    """Current of an output device over its limit device, both in weak inversion.

    The limit device loses VDS as the output asks for more, which leaves
    drive times limit over their sum rather than the lesser of the two.
    """
    return drive * limit / (drive + limit)


def boost_supply(op: Point, scale, nu, e_branch, g_branch, copy, push, starve):
    """Supply of the boost while it runs.

    The sense tails draw through UPS and DNS, and the copy into NU, the
    branches of comparators E and G, the copies of the arrival detector
    (GP, XVL and XVP), the feed, the up assist and the starved pull-up of
    TMB come on top, and with DNS the copy of the idle end. The down assist
    empties OUT and draws nothing.
    """
    return (3 * op.currents["sense"] + op.currents["feed"]) * scale + nu + e_branch + g_branch + copy + push + starve


def boost_peak(op: Point) -> float:
    """Supply on the plateau of a boost with every input above OUT, or every input below."""
    sense, boost, starve = 3 * op.currents["sense"], op.boost, op.currents["starve"]
    nu = boost["nu_copy"] * sense
    deficit = boost["e_sink"] * nu
    reference = op.currents["idle_reference"]
    memory = series(boost["copy_up"] * deficit, op.currents["memory_limit"])
    replica = series(boost["replica_up"] * deficit, op.currents["arrival_limit"])
    idle = series(boost["idle_gain"] * replica, reference)
    up = boost_supply(op, 1.0, nu, deficit, 0.0, memory + replica + idle,
                      series(boost["gain_up"] * deficit, op.currents["assist_up"]), starve)
    excess = boost["g_source"] * sense
    copy = min(boost["copy_down"] * excess, op.currents["copy_limit"])
    down = boost_supply(op, 1.0, 0.0, 0.0, excess,
                        copy + series(boost["replica_down"] * excess, reference) + boost["idle_copy"] * sense, 0.0,
                        starve)
    return op.currents["supply"] + max(up, down)


def start_up(loop: Loop, levels, out: float, window: float = STARTUP_WINDOW, assist: Assist | None = None) -> dict:
    """OUT and the supply after EN rises, with every bias line in its drift state.

    The run is cut where PB wakes and the bleeds come on, and where the boost
    ends: at the timer, which the idle end shortens while both assists are
    idle, when both reversal memories have set, or after the arrival, once a
    memory has set and both assists have gone idle.
    """
    assist = assist or Assist(loop.op, loop)
    levels = tuple(levels)

    def reversal(time, state, *arguments):
        return min(state[12], state[13]) - assist.set_level
    reversal.terminal, reversal.direction = True, 1

    def expired(time, state, *arguments):
        return time + state[14] - assist.timer_end
    expired.terminal, expired.direction = True, 1

    def arrival(time, state, *arguments):
        return assist.arrived(time, state)
    arrival.terminal, arrival.direction = True, 1

    def arrive(time, state):
        nonlocal arrived, spent_then, finish, marks
        arrived, spent_then = time, float(state[14])
        finish = assist.arrival_end(time, spent_then)
        if finish < window:
            marks = sorted(set(marks) | {finish})

    state = np.array(assist.first(out))
    time, running, pieces, end, arrived, finish, spent_then = 0.0, True, [], None, None, None, 0.0
    marks = sorted({mark for mark in (assist.bled_at, assist.timer_end) if 0 < mark < window} | {window})
    step = max(assist.fastest, window / 20000)
    while time < window * (1 - 1e-12):
        # an expiry or an arrival already standing where a piece starts has no crossing to find
        if running and time > 0 and expired(time, state) >= 0:
            running, end = False, time
            state[7:12] = assist.floors
        if running and arrived is None and time > 0 and arrival(time, state) > 0:
            arrive(time, state)
        stop = next(mark for mark in marks if mark > time * (1 + 1e-12))
        bled = time >= assist.bled_at * (1 - 1e-12)
        events = [reversal, expired] + ([arrival] if arrived is None else []) if running else None
        solution = solve_ivp(loop.boosted, (time, stop), state, args=(levels, assist, bled, running),
                             method="LSODA", max_step=step, rtol=1e-6,
                             atol=[1e-6] * 3 + [1e-14] * 3 + [1e-7] + [1e-3] * 5 + [1e-4] * 2 + [1e-9],
                             events=events)
        if solution.status < 0:
            raise PredictError(f"the start-up model did not integrate: {solution.message}")
        pieces.append((solution.t, solution.y, running))
        time, state = float(solution.t[-1]), solution.y[:, -1].copy()
        if running and solution.status == 1 and len(solution.t_events) > 2 and solution.t_events[2].size:
            arrive(time, state)
            continue
        if running and (solution.status == 1 or time + state[14] >= assist.timer_end * (1 - 1e-12)
                        or (finish is not None and time >= finish * (1 - 1e-12))):
            running, end = False, time
            state[7:12] = assist.floors
    times = np.concatenate([piece[0] for piece in pieces])
    states = np.concatenate([piece[1] for piece in pieces], axis=1)
    active = np.concatenate([np.full(piece[0].size, piece[2]) for piece in pieces])
    return {"time": times, "out": states[6], "supply": assist.supply(times, states, levels, active),
            "end": end if end is not None else window, "arrival": arrived, "spent": float(states[14, -1]),
            "spent_at_arrival": spent_then,
            "assist": assist}


def largest_average(time: np.ndarray, current: np.ndarray, span: float = SUPPLY_SPAN) -> float:
    """Largest average of a current over any window of the given span."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size < 2 or time[-1] - time[0] < span or not np.all(np.isfinite(current)):
        raise PredictError("the supply transient is shorter than its averaging window or not a number")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    grid = np.linspace(time[0], time[-1] - span, max(2, int(round((time[-1] - time[0]) / span * 20)) + 1))
    return float(np.max((np.interp(grid + span, time, charge) - np.interp(grid, time, charge)) / span))


def worst_case(times: dict) -> tuple[str, float]:
    """The case with the longest settling time."""
    if not times:
        raise PredictError("no start-up case was run")
    name = max(times, key=lambda key: times[key])
    return name, times[name]


def startup(loop: Loop, op: Point, cases=tuple(STARTUP_CASES)) -> dict:
    """Settling of OUT into the band about the median after EN rises, for every start-up case or those named."""
    times, supply, ends = {}, 0.0, {}
    assist = Assist(op, loop)
    # The model has no cold state, so c3 and c15 are one run.
    runs = {}
    for name in cases:
        levels, out = STARTUP_CASES[name]
        if (levels, out) not in runs:
            runs[levels, out] = start_up(loop, levels, out, assist=assist)
        run = runs[levels, out]
        times[name] = settling_time(run["time"], run["out"], sorted(levels)[1], STARTUP_BAND)
        supply = max(supply, largest_average(run["time"], run["supply"]))
        ends[name] = run["end"]
    worst, longest = worst_case(times)
    return {"startup": longest, "worst": worst, "cases": times, "boost_supply": supply, "ends": ends,
            "boost": op.boost["timer"], "nbias_wake": max(assist.wake.time, 0.0), "pb_wake": assist.bled_at,
            "clamp_wake": max(assist.wake.time, 0.0) + op.boost["clamp_wake"],
            "assist_up": op.currents["assist_up"], "assist_down": op.currents["assist_down"]}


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
            tracking: bool = True, starting: bool = True, nbias_loads: tuple = ()) -> dict:
    """Every predicted figure of median3 at one corner, as plain numbers.

    The start-up cases take most of the time, and starting=False leaves them out.
    """
    ibias = spec.ibias_na * 1e-9 if spec is not None else 20e-9
    load = spec.load_ff * 1e-15 if spec is not None else 200e-15
    where = corner(corner_name)
    vdd = corners.supply(where, spec.vdd_v) if spec is not None else None
    op = operating_point(values, ibias, load, where, vdd, source, nbias_loads=nbias_loads)
    loop = Loop(op)

    # step response at separated inputs, and the overshoot there and at a triple tie
    time, out, final, _ = step_response(loop, (0.8, 1.65, 2.5), {1}, STEP_V, 400e-6)
    settle = settling_time(time, out, final, SETTLE_BAND * STEP_V)
    overshoot = step_overshoot(loop)

    separated, tie = static_errors(loop, op)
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
    if starting:
        started = startup(loop, op)
        result.update({
            "startup_us":      started["startup"] * 1e6,
            "startup_case":    started["worst"],
            "boost_supply_na": started["boost_supply"] * 1e9,
            "boost_us":        started["boost"] * 1e6,
            "nbias_wake_us":   started["nbias_wake"] * 1e6,
            "pb_wake_us":      started["pb_wake"] * 1e6,
            "clamp_wake_us":   started["clamp_wake"] * 1e6,
            "assist_up_na":    started["assist_up"] * 1e9,
            "assist_down_na":  started["assist_down"] * 1e9,
        })
        for name, value in started["cases"].items():
            result[f"startup_{name}_us"] = value * 1e6
    return result
