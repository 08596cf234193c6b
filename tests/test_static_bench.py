# -----------------------------------------------------------------------------
# test_static_bench.py  figures read by the static bench
# -----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from nevsize import spice

import benchdeck

ROOT    = Path(__file__).parents[1]
DECK    = ROOT / "benches" / "static.spice"
MEDIAN  = "max(min(v(IN1), v(IN2)), min(max(v(IN1), v(IN2)), v(IN3)))"
NAMES   = ("error_mv", "offset_mv", "tie_error_mv", "supply_na")


# ---- deck and runs ----------------------------------------------------------

def stand_in(offset: str = "0", drawn: str = "100n") -> str:
    """A behavioural median3: OUT is the median plus an offset, and it draws a current from VDD."""
    return "\n".join([".subckt median3 IN1 IN2 IN3 OUT EN IBIAS NBIAS VDD VSS",
                      "RBIAS  IBIAS VSS 1meg",
                      "RNBIAS NBIAS VSS 1meg",
                      f"BOUT   OUT VSS V = {MEDIAN} + ({offset})",
                      f"BDRAW  VDD VSS I = {drawn}",
                      ".ends"]) + "\n"


def bench(dut: str) -> str:
    title, body = benchdeck.split(DECK.read_text(), DECK.name)
    return f"{title}\n{spice.header('tt', 27.0)}{dut}{body}\n.end\n"


def figures(deck: str, folder: Path) -> dict:
    log = spice.run(deck, folder, name="static", timeout=120)
    found = {}
    for name in NAMES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
        if len(values) != 1:
            raise spice.SpiceError(f"{len(values)} {name} lines in {folder / 'static.log'}")
        found[name] = float(values[0])
    return found


# ---- measurement ------------------------------------------------------------

def test_offset_and_supply_read_their_size(tmp_path):
    found = figures(bench(stand_in("0.002")), tmp_path)
    assert found["error_mv"] == pytest.approx(2.0, rel=1e-3)
    assert found["offset_mv"] == pytest.approx(2.0, rel=1e-3)
    assert found["tie_error_mv"] == pytest.approx(2.0, rel=1e-3)
    # 100 nA of the stand-in and the 20 nA bias source, both from VDD
    assert found["supply_na"] == pytest.approx(120.0, rel=1e-3)


def test_negative_offset_keeps_its_sign(tmp_path):
    found = figures(bench(stand_in("-0.003")), tmp_path)
    assert found["error_mv"] == pytest.approx(3.0, rel=1e-3)
    assert found["offset_mv"] == pytest.approx(-3.0, rel=1e-3)


@pytest.mark.parametrize("drawn", ["100n + 40n * v(IN1)", "100n + 40n * (3.3 - v(IN1))"])
def test_supply_is_the_largest_over_the_triples(drawn, tmp_path):
    # IN1 takes 0.8 V and 2.5 V among the triples, so either slope peaks at 200 nA
    assert figures(bench(stand_in(drawn=drawn)), tmp_path)["supply_na"] == pytest.approx(220.0, rel=1e-3)


def test_error_is_the_largest_over_the_orderings(tmp_path):
    found = figures(bench(stand_in("0.005 * (v(IN1) > v(IN3)) + 0.001")), tmp_path)
    assert found["error_mv"] == pytest.approx(6.0, rel=1e-3)
    assert found["offset_mv"] == pytest.approx(1.0, rel=1e-3)


# ---- runs that must fail ----------------------------------------------------

def test_missing_dut_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        figures(bench(""), tmp_path)


def test_singular_operating_point_fails(tmp_path):
    # A current forced into a node that only a capacitor holds makes ngspice
    # report a singular matrix. ngspice still finds a point by stepping, so
    # the deck's own guard for a missing operating point is not reached here.
    dut = stand_in().replace(".ends", "IFLOAT VDD FLOAT 1n\nCFLOAT FLOAT VSS 1p\n.ends")
    with pytest.raises(spice.SpiceError):
        figures(bench(dut), tmp_path)
