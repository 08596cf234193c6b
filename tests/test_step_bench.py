# -----------------------------------------------------------------------------
# test_step_bench.py  overshoot and settling read by the step bench
# -----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from nevsize import spice

import benchdeck

ROOT    = Path(__file__).parents[1]
DECK    = ROOT / "benches" / "step.spice"
NAMES   = ("overshoot_pct", "settle_us", "large_overshoot_mv")
MEDIAN  = "max(min(v(IN1), v(IN2)), min(max(v(IN1), v(IN2)), v(IN3)))"

# second-order stand-in: the median through R and L into C, with the bench's
# 200 fF load beside C
CAPACITANCE = 100e-12
LOAD        = 200e-15
NATURAL     = 2 * math.pi * 20e3


# ---- stand-in and runs ------------------------------------------------------

def resistance(damping: float) -> float:
    total = CAPACITANCE + LOAD
    inductance = 1 / (NATURAL ** 2 * total)
    return 2 * damping * math.sqrt(inductance / total)


def stand_in(damping: float, high_damping: float | None = None, frozen: bool = False) -> str:
    """A median3 whose OUT follows the median as a second-order system.

    With high_damping, the damping is that value while the median is above
    2 V, so the cases at the top of the range differ from the rest.
    """
    low = resistance(damping)
    high = resistance(high_damping if high_damping is not None else damping)
    inductance = 1 / (NATURAL ** 2 * (CAPACITANCE + LOAD))
    source = "1.65" if frozen else MEDIAN
    return "\n".join([".subckt median3 IN1 IN2 IN3 OUT EN IBIAS NBIAS VDD VSS",
                      "RBIAS  IBIAS VSS 1meg",
                      "RNBIAS NBIAS VSS 1meg",
                      "REN    EN VSS 1meg",
                      f"BMID   MID VSS V = {source}",
                      f"BR     MID X I = (v(MID) - v(X)) / (v(MID) > 2 ? {high:.6g} : {low:.6g})",
                      f"LOUT   X OUT {inductance:.6g}",
                      f"COUT   OUT VSS {CAPACITANCE:g}",
                      ".ends"]) + "\n"


def bench(dut: str) -> str:
    title, body = benchdeck.split(DECK.read_text(), DECK.name)
    return f"{title}\n.temp 27\n{dut}{body}\n.end\n"


def simulate(dut: str, folder: Path) -> dict:
    log = spice.run(bench(dut), folder, name="step", timeout=120)
    return benchdeck.figures(log, NAMES, str(folder / "step.log"))


def overshoot_pct(damping: float) -> float:
    return 100 * math.exp(-damping * math.pi / math.sqrt(1 - damping ** 2))


def settling_us(damping: float) -> float:
    """Last time the unit step response of the stand-in is outside 1 %, by its closed form."""
    time = np.arange(0, 150e-6, 1e-9)
    damped = NATURAL * math.sqrt(1 - damping ** 2)
    response = 1 - np.exp(-damping * NATURAL * time) * (
        np.cos(damped * time) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * time))
    return time[np.nonzero(np.abs(response - 1) > 0.01)[0][-1]] * 1e6


# ---- committed deck ---------------------------------------------------------

def test_deck_prints_the_figure_of_the_row():
    text = DECK.read_text()
    for name in NAMES:
        assert re.search(rf"^print {name}$", text, re.M), f"{DECK.name} prints no {name}"
    assert re.search(r"^XDUT IN1 IN2 IN3 OUT \S+ IBIAS NBIAS VDD 0 median3$", text, re.M)


# ---- measurement ------------------------------------------------------------

@pytest.mark.parametrize("damping", [0.45, 0.6])
def test_overshoot_and_settling_match_the_second_order_response(damping, tmp_path):
    found = simulate(stand_in(damping), tmp_path)
    assert found["overshoot_pct"] == pytest.approx(overshoot_pct(damping), abs=0.3)
    assert found["settle_us"] == pytest.approx(settling_us(damping), abs=0.5)
    assert found["large_overshoot_mv"] == pytest.approx(15 * overshoot_pct(damping), rel=0.02)


@pytest.mark.parametrize("low, high", [(0.45, 0.6), (0.6, 0.45)])
def test_worst_case_is_taken_over_the_levels(low, high, tmp_path):
    # only the cases with a median above 2 V see the second damping
    found = simulate(stand_in(low, high), tmp_path)
    assert found["overshoot_pct"] == pytest.approx(overshoot_pct(min(low, high)), abs=0.3)
    assert found["settle_us"] == pytest.approx(max(settling_us(low), settling_us(high)), abs=0.5)


# ---- runs that must fail ----------------------------------------------------

def test_output_that_does_not_follow_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        simulate(stand_in(0.5, frozen=True), tmp_path)
    log = (tmp_path / "step.log").read_text()
    assert "under a quarter of the step" in log and "overshoot_pct" not in log


def test_missing_dut_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        simulate("", tmp_path)
