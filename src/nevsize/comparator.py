# -----------------------------------------------------------------------------
# comparator.py  closed-form model of defect_cmp
# -----------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import corners, fit, predict, resistor, tables


class ComparatorError(Exception):
    pass


NFET, PFET = predict.NFET, predict.PFET

REQUIRED = ("w_cin", "l_cin", "l_cres", "w_ctail", "l_ctail", "w_cgload", "w_ctimer", "l_ctimer", "w_cload",
            "l_cload", "w_cgain", "l_cgain", "w_cswitch", "l_cswitch", "w_cpull", "l_cpull", "w_cen", "l_cen", "w_cinv", "l_cinv",
            "w_cdrive_p", "w_cdrive_n", "l_cdrive")

# ---- benches ----------------------------------------------------------------

# delay bench: INN and both references fixed, INP stepped about the trip point
DELAY_INN     = 1.65
DELAY_REF     = 1.2
STEP_BELOW_MV = 100.0
# trip error: INN and REFN at both ends of the pixel range
ERROR_INN     = (0.9, 2.4)
ERROR_REFN    = (0.8, 2.2)
# step of the trip search and its limit, in V
TRIP_STEP     = 0.005
TRIP_SPAN     = 0.3
# current grid of the device inversions, in A
CURRENTS      = np.logspace(-15, -5.5, 600)
# first stage settled when the mirror diode is this close to its level, in V
SETTLED_V     = 1e-3
# TB counts as released once it has risen this far below VDD, in V
RELEASE_V     = 0.5


# ---- devices ----------------------------------------------------------------

class Degenerated:
    """An input device with its source resistor, its body at the far end of the resistor.

    ID is taken at a fixed VDS from the table curves at the two VSB grid
    values about I R, and the external gate voltage (gate to tail node) is
    VGS + I R. Inverting that once on a current grid makes every later
    solve a look-up.
    """

    def __init__(self, table: tables.Table, width: float, length: float, vds: float, resistance: float,
                 temperature: float):
        # Below the lowest VDS of the table the device is taken into triode by
        # the weak-inversion factor 1 - exp(-VDS/UT).
        thermal = fit.thermal_voltage(temperature)
        lowest = float(table.axes["vds"][0])
        scale = -math.expm1(-max(vds, 1e-4) / thermal) / -math.expm1(-lowest / thermal) if vds < lowest else 1.0
        vds = predict.clip(table, "vds", vds)
        grid = table.axes["vsb"]
        curves = [table.curve(length, vds, float(vsb), temperature, width=width) for vsb in grid]
        low = scale * max(max(float(curve["id"][0]), table.floor(length, width)) for curve in curves)
        high = scale * min(float(curve["id"][-1]) for curve in curves)
        currents = CURRENTS[(CURRENTS > low) & (CURRENTS < high)]
        drops = np.minimum(currents * resistance, grid[-1])
        vgs = np.empty_like(currents)
        for k in range(grid.size - 1):
            inside = (drops >= grid[k]) & (drops <= grid[k + 1])
            if not inside.any():
                continue
            fraction = (drops[inside] - grid[k]) / (grid[k + 1] - grid[k])
            vgs[inside] = ((1 - fraction) * self.inverse(curves[k])(currents[inside] / scale)
                           + fraction * self.inverse(curves[k + 1])(currents[inside] / scale))
        self.currents = currents
        self.external = vgs + currents * resistance
        self.resistance = resistance
        if currents.size < 10 or np.any(np.diff(self.external) <= 0):
            raise ComparatorError("the degenerated input device does not turn on monotonically")

    @staticmethod
    def inverse(curve: tables.Curve):
        covered = curve["id"] > 0
        logarithm, vgs = np.log(curve["id"][covered]), curve.vgs[covered]
        return lambda current: np.interp(np.log(current), logarithm, vgs)

    def current(self, external: float) -> float:
        return float(np.exp(np.interp(external, self.external, np.log(self.currents))))

    def vgs(self, current: float) -> float:
        return float(np.interp(math.log(current), np.log(self.currents), self.external)) - current * self.resistance


@dataclass
class Pair:
    """Solved state of one degenerated pair: tail node, and current and source of each half."""
    tail: float
    currents: tuple
    sources: tuple


def solve_pair(first: Degenerated, second: Degenerated, gates: tuple, tail_current: float) -> Pair:
    """Tail node at which both halves together carry the tail current."""
    def excess(node):
        return first.current(gates[0] - node) + second.current(gates[1] - node) - tail_current

    low, high = min(gates) - 3.0, max(gates)
    if excess(low) < 0 or excess(high) > 0:
        raise ComparatorError(f"the pair at gates {gates[0]:.3g} V and {gates[1]:.3g} V cannot carry "
                              f"{tail_current * 1e9:.3g} nA")
    node = brentq(excess, low, high, xtol=1e-6)
    currents = (first.current(gates[0] - node), second.current(gates[1] - node))
    sources = tuple(node + current * device.resistance for current, device in zip(currents, (first, second)))
    return Pair(node, currents, sources)


# ---- operating point --------------------------------------------------------

@dataclass
class Point:
    corner: corners.Corner
    vdd: float
    values: dict
    nbias: float
    tail: object
    gain_load: float
    resistance: float
    mirror_gate: float
    trip_b: float
    inverter_trip: float
    n_gain: float
    capacitances: dict = field(default_factory=dict)
    source: predict.Data = None
    tables: dict = field(default_factory=dict)

    @property
    def thermal(self) -> float:
        return fit.thermal_voltage(self.corner.temp)


class Model:
    """defect_cmp at one corner, biased from median3's NBIAS diode."""

    def __init__(self, values: dict, spec, corner: corners.Corner, source: predict.Data, bias_width: float,
                 bias_length: float, resistors: dict, vdd: float | None = None):
        missing = [name for name in REQUIRED if name not in values]
        if missing:
            raise ComparatorError(f"device size {missing[0]} missing from the comparator parameters")
        self.values, self.spec, self.corner, self.source = values, spec, corner, source
        self.vdd = vdd if vdd is not None else corners.supply(corner, spec.vdd_v)
        self.temperature = corner.temp
        self.thermal = fit.thermal_voltage(corner.temp)
        self.n_table = source.table(NFET, corner.process)
        self.p_table = source.table(PFET, corner.process)
        self.ibias = spec.ibias_na * 1e-9
        v, temperature = values, corner.temp

        # NBIAS from median3's diode, and the copies on it
        self.bias_width, self.bias_length = bias_width, bias_length
        self.nbias = predict.diode_voltage(self.n_table, self.ibias, bias_width, bias_length, 0.0, temperature)
        self.reference = predict.point(self.n_table, self.nbias, bias_width, bias_length, self.nbias, 0.0,
                                       temperature)["id"]
        self.resistance = resistor.resistance(resistors, v["l_cres"], temperature, corner.res)
        self.resistors = resistors

        # gain stage: XG carries the gain load at the inverter's trip level
        self.inverter_trip = self.inverter_level(v["w_cinv"], v["l_cinv"], v["w_cinv"], v["l_cinv"])
        self.gain_load = self.copy(v["w_cgload"], v["l_ctail"], self.vdd - self.inverter_trip)

        # While Y is high, XFB adds a hold of the same copy, so XG must carry
        # both before X rises.
        self.hold = self.copy(v["w_cgload"], v["l_ctail"], self.inverter_trip / 2)
        self.gain_vsg = predict.gate_voltage(self.p_table, self.gain_load + self.hold, v["w_cgain"], v["l_cgain"],
                                             self.vdd - self.inverter_trip, 0.0, temperature)
        self.trip_b = self.vdd - self.gain_vsg
        self.release_b = self.vdd - predict.gate_voltage(self.p_table, self.gain_load, v["w_cgain"], v["l_cgain"],
                                                         self.vdd - self.inverter_trip, 0.0, temperature)
        self.n_gain = predict.slope_factor(source, self.p_table, self.gain_load, v["w_cgain"], v["l_cgain"],
                                           self.vdd - self.inverter_trip, 0.0, temperature)
        self.devices = {}

    # copies of NBIAS
    def copy(self, width: float, length: float, vds: float) -> float:
        return self.ibias * predict.point(self.n_table, self.nbias, width, length, vds, 0.0,
                                          self.temperature)["id"] / self.reference

    def tail(self, node: float) -> float:
        return self.copy(self.values["w_ctail"], self.values["l_ctail"], max(node, 0.05))

    def inverter_level(self, width_n, length_n, width_p, length_p) -> float:
        """Input at which the n and p devices of an inverter carry the same current, output at VDD/2."""
        half = self.vdd / 2

        def difference(level):
            n = predict.point(self.n_table, level, width_n, length_n, half, 0.0, self.temperature)["id"]
            p = predict.point(self.p_table, self.vdd - level, width_p, length_p, half, 0.0, self.temperature)["id"]
            return math.log(n / p)

        return brentq(difference, 0.2, self.vdd - 0.2, xtol=1e-5)

    def device(self, vds: float) -> Degenerated:
        key = round(vds, 2)
        if key not in self.devices:
            self.devices[key] = Degenerated(self.n_table, self.values["w_cin"], self.values["l_cin"], key,
                                            self.resistance, self.temperature)
        return self.devices[key]

    # mirror
    def mirror_gate(self, current: float) -> float:
        v = self.values
        return predict.diode_voltage(self.p_table, current, v["w_cload"], v["l_cload"], 0.0, self.temperature)

    def mirror_ratio(self, gate: float, drain_b: float) -> float:
        """Current of XPB over that of XPA, with B at drain_b."""
        v = self.values
        drop = self.vdd - drain_b
        lowest = float(self.p_table.axes["vds"][0])
        copy = predict.point(self.p_table, gate, v["w_cload"], v["l_cload"], drop, 0.0, self.temperature)["id"]
        if drop < lowest:
            copy *= -math.expm1(-max(drop, 1e-4) / self.thermal) / -math.expm1(-lowest / self.thermal)
        diode = predict.point(self.p_table, gate, v["w_cload"], v["l_cload"], gate, 0.0, self.temperature)["id"]
        return copy / diode

    # ---- pairs --------------------------------------------------------------

    def pair(self, gates: tuple, drains: tuple) -> Pair:
        """One pair with its drains at the levels given, solved twice so that every VDS is its own."""
        guess = min(gates) - 0.7
        solved = None
        for _ in range(2):
            node = solved.tail if solved else guess
            sources = solved.sources if solved else (node + 0.1, node + 0.1)
            halves = [self.device(drain - where) for drain, where in zip(drains, sources)]
            solved = solve_pair(*halves, gates, self.tail(node))
        return solved

    def balance(self, inp: float, inn: float, refp: float, refn: float, drain_b: float | None = None) -> dict:
        """Currents into A and B and the mirror's copy of A onto B, with B at drain_b."""
        drain_b = self.trip_b if drain_b is None else drain_b
        drain_a = self.vdd - 0.8
        for _ in range(2):
            first = self.pair((inp, inn), (drain_b, drain_a))
            second = self.pair((refn, refp), (drain_b, drain_a))
            into_a = first.currents[1] + second.currents[1]
            gate = self.mirror_gate(into_a)
            drain_a = self.vdd - gate
        into_b = first.currents[0] + second.currents[0]
        copy = into_a * self.mirror_ratio(gate, drain_b)
        return {"into_a": into_a, "into_b": into_b, "copy": copy, "excess": into_b - copy, "gate": gate,
                "first": first, "second": second}

    def trip(self, inn: float, refp: float, refn: float) -> float:
        """INP at which B sits at the trip level of XG."""
        def excess(inp):
            return self.balance(inp, inn, refp, refn)["excess"]

        # The search steps away from the ideal trip to the nearest crossing,
        # because with a device near triode the excess can turn back and cross
        # zero again further out.
        centre = inn + refp - refn
        direction = 1.0 if excess(centre) < 0 else -1.0
        near, far = centre, centre
        while (excess(far) < 0) == (direction > 0):
            near = far
            far = near + direction * TRIP_STEP
            if abs(far - centre) > TRIP_SPAN + 1e-9:
                raise ComparatorError(f"no trip point within {TRIP_SPAN * 1e3:.0f} mV of INP = {centre:.3g} V "
                                      f"at {self.corner.name}")
        low, high = min(near, far), max(near, far)
        return brentq(excess, low, high, xtol=2e-5)

    def transconductance(self, inp: float, inn: float, refp: float, refn: float, step: float = 1e-3) -> float:
        """d(I_B - copy of I_A)/dINP at an input, with B at the trip level."""
        return ((self.balance(inp + step, inn, refp, refn)["excess"]
                 - self.balance(inp - step, inn, refp, refn)["excess"]) / (2 * step))

    # ---- capacitances -------------------------------------------------------

    def drain(self, table, width, reverse, count=1):
        return count * (predict.overlap(self.source, table, width, reverse)
                        + predict.junction(self.source, table, width, reverse))

    def gate(self, table, vgs, width, length, vds=0.5):
        device = predict.point(table, vgs, width, length, vds, 0.0, self.temperature)
        return device["cgg"] + 2 * predict.overlap(self.source, table, width)

    def capacitances(self, state: dict) -> dict:
        v, vdd, n, p = self.values, self.vdd, self.n_table, self.p_table
        level_b, level_x = self.trip_b, self.inverter_trip
        tails = (state["first"].tail, state["second"].tail)
        node_b = (self.drain(p, v["w_cload"], vdd - level_b) + self.drain(p, v["w_cpull"], vdd - level_b)
                  + sum(self.drain(n, v["w_cin"], level_b - tail) for tail in tails)
                  + self.gate(p, self.gain_vsg, v["w_cgain"], v["l_cgain"]))
        node_x = (self.drain(p, v["w_cgain"], vdd - level_x) + self.drain(n, v["w_cswitch"], level_x)
                  + self.drain(n, v["w_cpull"], level_x, 2)
                  + self.gate(n, level_x, v["w_cinv"], v["l_cinv"])
                  + self.gate(p, vdd - level_x, v["w_cinv"], v["l_cinv"]))
        node_y = (self.drain(p, v["w_cinv"], vdd / 2) + self.drain(n, v["w_cinv"], vdd / 2)
                  + self.gate(n, vdd / 2, v["w_cdrive_n"], v["l_cdrive"])
                  + self.gate(p, vdd / 2, v["w_cdrive_p"], v["l_cdrive"]))
        output = (self.spec.load_ff * 1e-15 + self.drain(p, v["w_cdrive_p"], vdd / 2)
                  + self.drain(n, v["w_cdrive_n"], vdd / 2))
        return {"b": node_b, "x": node_x, "y": node_y, "out": output}

    # ---- figures ------------------------------------------------------------

    def supply(self) -> float:
        """Both tails at the highest input of the range and the gain load with X at VDD."""
        v = self.values
        high = self.spec.input_high_v
        node = high - predict.gate_voltage(self.n_table, self.tail(1.0) / 2, v["w_cin"], v["l_cin"], 1.0, 0.0,
                                           self.temperature) - self.tail(1.0) / 2 * self.resistance
        return 2 * self.tail(node) + self.copy(v["w_cgload"], v["l_ctail"], self.vdd)

    def stage_times(self, drive: float, capacitances: dict) -> tuple[float, float]:
        """X to the inverter trip as XG turns on (rising) or off (falling), B slewing on at drive/C_B.

        Once B passes its trip level, XG carries the gain load times
        exp(dVB/(n UT)), so X leaves its rail slowly at first.
        """
        slope = drive / capacitances["b"] / (self.n_gain * self.thermal)
        rate = (self.gain_load + self.hold) / capacitances["x"]
        fall_rate = self.gain_load / capacitances["x"]
        rise_to = self.inverter_trip
        fall_to = self.vdd - self.inverter_trip

        def rising(time):
            return rate * (math.expm1(min(slope * time, 50.0)) / slope - time) - rise_to

        def falling(time):
            return fall_rate * (time + math.expm1(-slope * time) / slope) - fall_to

        ceiling = 1.0
        while rising(ceiling) < 0:
            ceiling *= 2
        up = brentq(rising, 0.0, ceiling, xtol=1e-12)
        ceiling = 1e-9
        while falling(ceiling) < 0:
            ceiling *= 2
        down = brentq(falling, 0.0, ceiling, xtol=1e-12)
        return up, down

    def driver_time(self, capacitances: dict) -> float:
        """Y and OUT across half the supply, each with its gate at the rail."""
        v, vdd = self.values, self.vdd
        inverter = predict.point(self.n_table, vdd, v["w_cinv"], v["l_cinv"], vdd / 2, 0.0, self.temperature)["id"]
        driver = predict.point(self.p_table, vdd, v["w_cdrive_p"], v["l_cdrive"], vdd / 2, 0.0,
                               self.temperature)["id"]
        return capacitances["y"] * vdd / 2 / inverter + capacitances["out"] * vdd / 2 / driver

    def slew(self, inp: float, start: float, stop: float, points: int = 9) -> float:
        """Time for B to move from start to stop, charged by I_B less the copy of I_A at each level."""
        levels = np.linspace(start, stop, points)
        drive = np.array([abs(self.balance(inp, DELAY_INN, DELAY_REF, DELAY_REF, level)["excess"])
                          for level in levels])
        inverse = 1.0 / np.maximum(drive, 1e-15)
        return float(abs(np.sum(np.diff(levels) * (inverse[1:] + inverse[:-1]) / 2)))

    def delay(self, overdrive: float) -> dict:
        """Rising and falling delay of the delay bench about its trip point."""
        trip = self.trip(DELAY_INN, DELAY_REF, DELAY_REF)
        below = trip - STEP_BELOW_MV * 1e-3
        at = self.balance(trip, DELAY_INN, DELAY_REF, DELAY_REF)
        capacitances = self.capacitances(at)
        gm = self.transconductance(trip, DELAY_INN, DELAY_REF, DELAY_REF)
        thermal = self.thermal

        # rising: B from near VDD, where XPB in triode passes I_B, down to the trip level
        low = self.balance(below, DELAY_INN, DELAY_REF, DELAY_REF, self.vdd - 0.5)
        share = min(low["into_b"] / low["copy"], 0.999)
        start = self.vdd + thermal * math.log(1 - share)
        rise_drive = self.balance(trip + overdrive, DELAY_INN, DELAY_REF, DELAY_REF)["excess"]
        rise_b = capacitances["b"] * self.slew(trip + overdrive, start, self.trip_b)

        # Falling: B from where it settles above the trip, at which the drain
        # conductances take up the excess, back up to the trip level. Without
        # such a level it settles where the INP half leaves saturation.
        high = self.balance(trip + overdrive, DELAY_INN, DELAY_REF, DELAY_REF)
        floor = high["first"].sources[0] + thermal * math.log(high["into_b"] / max(high["excess"], 1e-15))

        def settled(level):
            return self.balance(trip + overdrive, DELAY_INN, DELAY_REF, DELAY_REF, level)["excess"]

        if floor < self.release_b and settled(floor) < 0:
            floor = brentq(settled, floor, self.release_b, xtol=1e-3)
        fall_drive = -self.balance(below, DELAY_INN, DELAY_REF, DELAY_REF)["excess"]
        fall_b = capacitances["b"] * self.slew(below, min(floor, self.release_b), self.release_b)

        stage_up, _ = self.stage_times(rise_drive, capacitances)
        _, stage_down = self.stage_times(fall_drive, capacitances)
        drivers = self.driver_time(capacitances)
        return {"trip": trip, "gm": gm, "capacitances": capacitances, "start_b": start, "floor_b": floor,
                "rise_drive": rise_drive, "fall_drive": fall_drive, "rise_b": rise_b, "fall_b": fall_b,
                "stage_up": stage_up, "stage_down": stage_down, "drivers": drivers,
                "rising": rise_b + stage_up + drivers, "falling": fall_b + stage_down + drivers}

    def offset_terms(self, threshold: float = 0.0) -> dict:
        """Input-referred sigma of each device group at INN 1.65 V with REFP - REFN = threshold."""
        v = self.values
        inn, refn = DELAY_INN, DELAY_REF
        refp = refn + threshold
        trip = self.trip(inn, refp, refn)
        state = self.balance(trip, inn, refp, refn)
        gm = self.transconductance(trip, inn, refp, refn)
        gm_mirror = predict.point(self.p_table, state["gate"], v["w_cload"], v["l_cload"], state["gate"], 0.0,
                                  self.temperature)["gm_id"]
        mirror = gm_mirror * predict.pair_offset(self.source, PFET, v["w_cload"], v["l_cload"])
        spread = resistor.relative_sigma(self.resistors, v["l_cres"])
        halves = [state["first"].currents, state["second"].currents]

        # A tail mismatch moves the trip only through the unbalanced pair.
        step = 0.01
        tail_width = v["w_ctail"]
        tail_sigma = (predict.point(self.n_table, self.nbias, tail_width, v["l_ctail"], 1.0, 0.0,
                                    self.temperature)["gm_id"]
                      * predict.pair_offset(self.source, NFET, tail_width, v["l_ctail"]))
        moved = Model.__new__(Model)
        moved.__dict__.update(self.__dict__)
        moved.devices = self.devices
        moved.tail = lambda node: self.tail(node) * (1 + step)
        tails = abs(moved.trip(inn, refp, refn) - trip) / step * tail_sigma / math.sqrt(2) if threshold else 0.0
        return {
            "input devices": math.sqrt(2) * predict.pair_offset(self.source, NFET, v["w_cin"], v["l_cin"]),
            "load mirror": mirror * state["into_a"] / gm,
            "resistors": math.sqrt(sum((current[0] * self.resistance * spread) ** 2 for current in halves)),
            "tails": tails,
        }

    def top_headroom(self) -> float:
        """Least VDS of the A-side input devices with every input at the top of the input range.

        A sits a mirror VSG below VDD and the sources an input VGS below the
        gates, so this is where the pairs first leave saturation at a low supply.
        """
        high = self.spec.input_high_v
        state = self.balance(high, high, high, high)
        drain = self.vdd - state["gate"]
        return min(drain - state["first"].sources[1], drain - state["second"].sources[1])

    def threshold_errors(self, threshold: float) -> dict:
        errors = {}
        for inn in ERROR_INN:
            for refn in ERROR_REFN:
                # A reference pair without headroom has no trip point near the
                # threshold, which counts as an unbounded error, not a failure.
                try:
                    trip = self.trip(inn, refn + threshold, refn)
                except ComparatorError:
                    errors[(inn, refn)] = math.inf
                    continue
                errors[(inn, refn)] = trip - inn - threshold
        return errors

    # ---- enable and blanking ------------------------------------------------

    def first_stage_settling(self) -> float:
        """A from VDD, where it is held in power-down, to within SETTLED_V of the diode level.

        The A half of both pairs discharges the two mirror gates, and the
        diode takes over the current as A nears its level, so the time is
        the integral of C(v)/(I_A - I_PA(v)) over the diode's VSG.
        """
        v, vdd, p, n = self.values, self.vdd, self.p_table, self.n_table
        state = self.balance(DELAY_INN, DELAY_INN, DELAY_REF, DELAY_REF)
        into_a, level = state["into_a"], state["gate"]
        curve = p.curve(v["l_cload"], predict.clip(p, "vds", level), 0.0, self.temperature, width=v["w_cload"])
        drains = (self.drain(n, v["w_cin"], vdd - level - 0.5, 2) + self.drain(p, v["w_cpull"], level)
                  + self.drain(p, v["w_cload"], level))
        end = level - SETTLED_V
        steps = np.linspace(0.0, end, 400)
        diode = np.exp(np.interp(steps, curve.vgs, np.log(np.maximum(curve["id"], 1e-30))))
        capacitance = 2 * (np.interp(steps, curve.vgs, curve["cgg"])
                           + 2 * predict.overlap(self.source, p, v["w_cload"])) + drains
        rate = into_a - diode
        if rate[-1] <= 0:
            raise ComparatorError(f"the mirror diode takes the A current before its level at {self.corner.name}")
        return float(np.trapezoid(capacitance / rate, steps))

    def blanking(self) -> float:
        """T from VDD down to where XRP has lifted TB to RELEASE_V below VDD.

        XRP is a replica of the mirror diode, so its gate charge follows that
        of A, and the XTL copy sets the pace.
        """
        v, vdd, p, n = self.values, self.vdd, self.p_table, self.n_table
        sink = self.copy(v["w_ctimer"], v["l_ctimer"], 1.0)
        curve = p.curve(v["l_cload"], predict.clip(p, "vds", vdd), 0.0, self.temperature, width=v["w_cload"])
        node_t = (self.drain(p, v["w_cpull"], vdd / 2) + self.drain(n, v["w_cswitch"], vdd / 2)
                  + 2 * predict.overlap(self.source, p, v["w_cload"]))
        node_tb = (self.drain(p, v["w_cload"], vdd / 2) + self.drain(n, v["w_cpull"], vdd / 2)
                   + self.gate(p, vdd / 2, v["w_cpull"], v["l_cpull"]))
        charge = node_tb * (vdd - RELEASE_V)
        steps = np.linspace(0.0, vdd, 800)
        capacitance = np.interp(steps, curve.vgs, curve["cgg"]) + node_t
        replica = np.exp(np.interp(steps, curve.vgs, np.log(np.maximum(curve["id"], 1e-30))))
        spans = np.diff(steps) * (capacitance[1:] + capacitance[:-1]) / 2 / sink
        elapsed = np.concatenate(([0.0], np.cumsum(spans)))
        delivered = np.concatenate(([0.0], np.cumsum(spans * (replica[1:] + replica[:-1]) / 2)))
        if delivered[-1] < charge:
            raise ComparatorError(f"the blanking replica never releases TB at {self.corner.name}")
        return float(np.interp(charge, delivered, elapsed))

    def nbias_gates(self) -> tuple[float, float]:
        """Gate area and capacitance that the comparator adds to NBIAS."""
        gates = nbias_loads(self.values)
        area = sum(width * length * count for width, length, count in gates)
        capacitance = sum(count * self.gate(self.n_table, self.nbias, width, length) for width, length, count in gates)
        return area, capacitance


def nbias_loads(values: dict) -> tuple:
    """(width, length, count) of every comparator gate on NBIAS: tails, gain load and hold, timer sink."""
    return ((values["w_ctail"], values["l_ctail"], 2), (values["w_cgload"], values["l_ctail"], 2),
            (values["w_ctimer"], values["l_ctimer"], 1))


def sigma(terms: dict) -> float:
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def worst_error(errors: dict) -> tuple:
    """The input pair with the largest trip error, and that error."""
    if not errors:
        raise ComparatorError("no trip error was computed")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


def worst_edge(rising: float, falling: float) -> tuple[str, float]:
    return ("rising", rising) if rising >= falling else ("falling", falling)


def predict_comparator(values: dict, spec, corner: corners.Corner, source: predict.Data, bias_width: float,
                       bias_length: float, resistors: dict, offset: bool = True) -> dict:
    """Every predicted figure of defect_cmp at one corner, as plain numbers."""
    try:
        model = Model(values, spec, corner, source, bias_width, bias_length, resistors)
        delays = model.delay(spec.overdrive_mv * 1e-3)
        errors = model.threshold_errors(spec.threshold_mv * 1e-3)
        area, capacitance = model.nbias_gates()
        edge, delay = worst_edge(delays["rising"], delays["falling"])
        (inn, refn), error = worst_error(errors)
        result = {
            "corner": corner.name,
            "supply_na": model.supply() * 1e9,
            "tail_na": model.tail(0.6) * 1e9,
            "gain_load_na": model.gain_load * 1e9,
            "resistor_mohm": model.resistance * 1e-6,
            "nbias_v": model.nbias,
            "trip_b_v": model.trip_b,
            "gm_ns": delays["gm"] * 1e9,
            "cb_ff": delays["capacitances"]["b"] * 1e15,
            "cx_ff": delays["capacitances"]["x"] * 1e15,
            "trip_offset_mv": (delays["trip"] - DELAY_INN) * 1e3,
            "rise_us": delays["rising"] * 1e6,
            "fall_us": delays["falling"] * 1e6,
            "delay_us": delay * 1e6,
            "delay_edge": edge,
            "threshold_error_mv": abs(error) * 1e3,
            "top_headroom_mv": model.top_headroom() * 1e3,
            "threshold_case": f"INN {inn:g} V, REFN {refn:g} V",
            "nbias_area_um2": area,
            "nbias_cap_ff": capacitance * 1e15,
            "settle_a_us": model.first_stage_settling() * 1e6,
            "blank_us": model.blanking() * 1e6,
        }
        result["blank_ratio"] = result["blank_us"] / result["settle_a_us"]
        if offset:
            terms = model.offset_terms()
            result["offset_sigma_mv"] = sigma(terms) * 1e3
            for name, value in terms.items():
                result[f"sigma_{name.replace(' ', '_')}_mv"] = value * 1e3
            result["threshold_sigma_mv"] = sigma(model.offset_terms(spec.threshold_mv * 1e-3)) * 1e3
        return result
    except (tables.TableError, resistor.ResistorError, predict.PredictError, ValueError) as error:
        raise ComparatorError(f"{corner.name}: {error}") from None


# ---- sizing -----------------------------------------------------------------

# Devices the search does not move keep the sizes of the hand point.
FIXED = {
    "l_ctail": 2.0, "w_cgload": 1.5, "w_ctimer": 1.0,
    "w_cswitch": 1.0, "l_cswitch": 0.5, "w_cpull": 0.42, "l_cpull": 0.5, "w_cen": 0.42, "l_cen": 20.0,
    "w_cinv": 0.42, "l_cinv": 2.0, "w_cdrive_p": 1.0, "w_cdrive_n": 0.42, "l_cdrive": 0.5,
}
ORDER = ("w_cin", "l_cin", "l_cres", "w_ctail", "l_ctail", "w_cgload", "w_ctimer", "l_ctimer", "w_cload", "l_cload", "w_cgain", "l_cgain",
         "w_cswitch", "l_cswitch", "w_cpull", "l_cpull", "w_cen", "l_cen", "w_cinv", "l_cinv",
         "w_cdrive_p", "w_cdrive_n", "l_cdrive")
GROUPS = (("input and reference pairs", ("w_cin", "l_cin", "l_cres")),
          ("tails, gain-stage load and blanking timer", ("w_ctail", "l_ctail", "w_cgload", "w_ctimer", "l_ctimer")),
          ("load mirror and gain stage", ("w_cload", "l_cload", "w_cgain", "l_cgain")),
          ("enable switches and pull-ups", ("w_cswitch", "l_cswitch", "w_cpull", "l_cpull", "w_cen", "l_cen")),
          ("inverter and output driver", ("w_cinv", "l_cinv", "w_cdrive_p", "w_cdrive_n", "l_cdrive")))

RESISTOR_LENGTHS = (800.0, 1400.0, 2000.0)
INPUT_DEVICES    = ((20.0, 1.0), (40.0, 2.0))
MIRRORS          = ((2.0, 20.0), (6.0, 20.0), (12.0, 10.0), (12.0, 20.0), (20.0, 4.0), (40.0, 4.0))
GAIN_WIDTHS      = (2.0, 4.0, 8.0)
GAIN_LENGTH      = 1.0
HAND_TAIL        = 5.5
WIDTH_STEP       = 0.05
# candidates that get predictions at every corner after the screen at tt
FINALISTS        = 2
# Timer sink lengths, shortest first, and the least blanking over first-stage
# settling. The settling is that of a flat input. Near the trip point B moves
# when it is released and disturbs A through the mirror, which about doubles
# the settling, so the margin is 2.2.
TIMER_LENGTHS    = (2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0, 20.0)
BLANK_MARGIN     = 2.2
# least VDS of the input devices with every input at the top of the range, in
# mV, with room for the crossings of supply and temperature outside the corners
TOP_HEADROOM_MV  = 150.0


@dataclass
class Sized:
    values: dict
    conditions: list
    figures: dict
    candidates: int


def conditions_of(figures: dict, spec) -> list:
    from .sizer import Condition

    def worst(name):
        return max(entry[name] for entry in figures.values())

    least_blanking = min(entry["blank_ratio"] for entry in figures.values())
    return [Condition("comparator supply, worst corner", worst("supply_na"), spec.comparator_na, "nA"),
            Condition("comparator blanking over first-stage settling, least corner", least_blanking, BLANK_MARGIN,
                      "", "min"),
            Condition("comparator input headroom at the top of the input range, least corner",
                      min(entry["top_headroom_mv"] for entry in figures.values()), TOP_HEADROOM_MV, "mV", "min"),
            Condition("comparator delay at the overdrive (stretch), worst corner", worst("delay_us"),
                      spec.cmp_delay_us, "us"),
            Condition("comparator offset, 3 sigma at tt (stretch)", 3 * figures["tt"]["offset_sigma_mv"],
                      spec.cmp_offset_mv, "mV"),
            Condition("comparator trip error at the largest threshold (stretch), worst corner",
                      worst("threshold_error_mv"), spec.cmp_threshold_mv, "mV")]


def tail_width(values: dict, spec, where: dict, source, bias: tuple, resistors: dict) -> float:
    """Widest tail, in width steps, whose comparator supply meets comparator_na at every corner."""
    budget = spec.comparator_na * 1e-9

    def supplies(width):
        trial = dict(values, w_ctail=width)
        return max(Model(trial, spec, corner, source, *bias, resistors).supply() for corner in where.values())

    # The supply is close to linear in the tail width, which gives the first width.
    low, high = supplies(HAND_TAIL / 2), supplies(HAND_TAIL)
    slope = (high - low) / (HAND_TAIL / 2)
    width = max(0.42, math.floor((HAND_TAIL + (budget - high) / slope) / WIDTH_STEP) * WIDTH_STEP)
    while width > 0.42 + 1e-9 and supplies(width) > budget * (1 + 1e-9):
        width = round(width - WIDTH_STEP, 6)
    while supplies(round(width + WIDTH_STEP, 6)) <= budget * (1 + 1e-9):
        width = round(width + WIDTH_STEP, 6)
    return round(width, 6)


def timer_length(values: dict, spec, where: dict, source, bias: tuple, resistors: dict) -> dict:
    """Shortest timer sink, so the shortest blanking, that still outlasts first-stage settling at every corner."""
    settling = {name: Model(values, spec, corner, source, *bias, resistors).first_stage_settling()
                for name, corner in where.items()}
    for length in TIMER_LENGTHS:
        trial = dict(values, l_ctimer=length)
        if all(Model(trial, spec, corner, source, *bias, resistors).blanking() >= BLANK_MARGIN * settling[name]
               for name, corner in where.items()):
            return trial
    return dict(values, l_ctimer=TIMER_LENGTHS[-1])


def screen(values: dict, spec, corner, source, bias, resistors) -> tuple:
    """Delay and 3 sigma offset at tt, as shortfalls against their targets."""
    model = Model(values, spec, corner, source, *bias, resistors)
    delays = model.delay(spec.overdrive_mv * 1e-3)
    offset = 3 * sigma(model.offset_terms()) * 1e3
    delay = max(delays["rising"], delays["falling"]) * 1e6
    return max(delay / spec.cmp_delay_us - 1, 0) + max(offset / spec.cmp_offset_mv - 1, 0), delay, offset


def size(spec, source: predict.Data, where: dict, bias: tuple, resistors: dict, log=None) -> Sized:
    """Tail for the supply budget, then the pair, resistors, mirror and gain device for the stretch targets."""
    tt = where["tt"]
    start = dict(FIXED, w_cin=20.0, l_cin=1.0, l_cres=1400.0, w_cload=2.0, l_cload=20.0, w_cgain=4.0,
                 l_cgain=GAIN_LENGTH, l_ctimer=TIMER_LENGTHS[-1])
    width = tail_width(start, spec, where, source, bias, resistors)

    ranked = []
    for length, (w_in, l_in), (w_mirror, l_mirror) in (
            (a, b, c) for a in RESISTOR_LENGTHS for b in INPUT_DEVICES for c in MIRRORS):
        values = dict(start, w_ctail=width, l_cres=length, w_cin=w_in, l_cin=l_in, w_cload=w_mirror,
                      l_cload=l_mirror)
        try:
            shortfall, delay, offset = screen(values, spec, tt, source, bias, resistors)
        except ComparatorError:
            continue
        ranked.append(((round(shortfall, 6), 4 * length), values))
    if not ranked:
        raise ComparatorError("no comparator candidate could be predicted at tt")
    ranked.sort(key=lambda item: item[0])

    # Candidates short of headroom at the top of the input range at any corner
    # go last, so the finalists are taken from those that keep it.
    def headroom(values):
        try:
            return all(Model(values, spec, corner, source, *bias, resistors).top_headroom() * 1e3 >= TOP_HEADROOM_MV
                       for corner in where.values())
        except ComparatorError:
            return False

    ranked.sort(key=lambda item: not headroom(item[1]))

    # Every corner for the best few, each with the gain width that delays least at tt.
    chosen = None
    for _, values in ranked[:FINALISTS]:
        best = None
        for gain in GAIN_WIDTHS:
            trial = dict(values, w_cgain=gain)
            try:
                delay = screen(trial, spec, tt, source, bias, resistors)[1]
            except ComparatorError:
                continue
            if best is None or delay < best[0]:
                best = (delay, trial)
        if best is None:
            continue
        try:
            values = timer_length(best[1], spec, where, source, bias, resistors)
            figures = {name: predict_comparator(values, spec, corner, source, *bias, resistors)
                       for name, corner in where.items()}
        except ComparatorError as error:
            if log:
                log(f"comparator candidate not predicted at every corner ({error})")
            continue
        conditions = conditions_of(figures, spec)
        # The trip error at the largest threshold puts INP above the input range,
        # where the pair model is not reliable near triode, so it is reported
        # and left out of the choice.
        binding = sum(max(-condition.margin, 0) for condition in conditions[:3])
        stretch = sum(max(-condition.margin, 0) for condition in conditions[3:5])
        key = (round(binding, 6), round(stretch, 6), 4 * values["l_cres"])
        if log:
            log(f"checked comparator: tail {values['w_ctail']:g} um, resistor {values['l_cres']:g} um, "
                f"input {values['w_cin']:g}/{values['l_cin']:g} um, mirror {values['w_cload']:g}/"
                f"{values['l_cload']:g} um, gain {values['w_cgain']:g} um: stretch shortfall {stretch:.3g}")
        if chosen is None or key < chosen[0]:
            chosen = (key, values, conditions, figures)
    if chosen is None:
        raise ComparatorError("no comparator candidate could be predicted at every corner")
    _, values, conditions, figures = chosen
    return Sized({name: values[name] for name in ORDER}, conditions, figures, len(ranked))
