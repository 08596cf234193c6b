# -----------------------------------------------------------------------------
# test_track_bench.py  peak tracking error read by the track bench
# -----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from nevsize import spice

import benchdeck

ROOT    = Path(__file__).parents[1]
DECK    = ROOT / "benches" / "track.spice"
NETLIST = ROOT / "build" / "netlist" / "median3.spice"
FIGURE  = re.compile(r"^peak_error_mv\s*=\s*(\S+)\s*$", re.M)
SUFFIX  = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
MEDIAN  = "max(min(v(IN1), v(IN2)), min(max(v(IN1), v(IN2)), v(IN3)))"


# ---- deck and runs ----------------------------------------------------------

def deck_parameter(name: str) -> float:
    found = re.search(rf"^\.param\b.*?\b{name}=([-+0-9.e]+)([a-z]?)\b", DECK.read_text(), re.M)
    assert found, f"{DECK.name} sets no .param {name}"
    return float(found.group(1)) * SUFFIX[found.group(2)]


def stand_in(offset: str = "0", series: str = "") -> str:
    """A behavioural median3 whose OUT is the exact median plus an offset, or behind a resistor."""
    lines = [".subckt median3 IN1 IN2 IN3 OUT EN IBIAS NBIAS VDD VSS",
             "RBIAS  IBIAS VSS 1meg",
             "RNBIAS NBIAS VSS 1meg"]
    if series:
        lines += [f"BMID MID VSS V = {MEDIAN}", f"ROUT MID OUT {series}"]
    else:
        lines += [f"BOUT OUT VSS V = {MEDIAN} + ({offset})"]
    return "\n".join(lines + [".ends"]) + "\n"


def bench(dut: str, appended: str = "") -> str:
    """The committed deck with the tt models and a DUT in place of its own cells and sizes."""
    title, body = benchdeck.split(DECK.read_text(), DECK.name)
    return f"{title}\n{spice.header('tt', 27.0)}{dut}{body}\n{appended}.end\n"


def peak(deck: str, folder: Path) -> float:
    log = spice.run(deck, folder, name="track", timeout=120)
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise spice.SpiceError(f"{len(found)} peak_error_mv lines in {folder / 'track.log'}")
    return float(found[0])


def pulse(height: float, start: float, stop: float) -> str:
    return f"((time > {start:g} && time < {stop:g}) ? {height:g} : 0)"


@pytest.fixture(scope="module")
def offset_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset")
    return peak(bench(stand_in("0.03")), folder), spice.read_wrdata(folder / "track.txt", 4)


# ---- measurement ------------------------------------------------------------

def test_offset_reads_its_size(offset_run):
    assert offset_run[0] == pytest.approx(30.0, rel=0.005)


def test_negative_offset_reads_its_size(tmp_path):
    assert peak(bench(stand_in("-0.03")), tmp_path) == pytest.approx(30.0, rel=0.005)


def test_offset_over_part_of_the_window_reads_its_peak(tmp_path):
    assert peak(bench(stand_in(pulse(0.03, 0.6e-3, 0.7e-3))), tmp_path) == pytest.approx(30.0, rel=0.005)


@pytest.mark.parametrize("first, second", [(0.02, 0.03), (0.03, 0.02)])
def test_larger_of_two_offsets_in_either_order(first, second, tmp_path):
    offset = f"{pulse(first, 0.3e-3, 0.4e-3)} + {pulse(second, 0.8e-3, 0.9e-3)}"
    assert peak(bench(stand_in(offset)), tmp_path) == pytest.approx(30.0, rel=0.005)


def test_error_before_the_window_is_left_out(tmp_path):
    start = deck_parameter("window_start")
    offset = f"{pulse(0.08, 0.25 * start, 0.75 * start)} + {pulse(0.03, 0.6e-3, 0.7e-3)}"
    assert peak(bench(stand_in(offset)), tmp_path) == pytest.approx(30.0, rel=0.005)


def test_appended_load_reaches_the_output(tmp_path):
    # OUT behind 1 Mohm lags the median by its slope times RC, greatest on the steepest input
    load, resistance = 2e-12, 1e6
    slope = 2 * math.pi * deck_parameter("f3") * 0.5
    expected = slope * resistance * load * 1e3
    measured = peak(bench(stand_in(series=f"{resistance:g}"), f".param cload={load:g}\n"), tmp_path)
    assert measured == pytest.approx(expected, rel=0.02)


# ---- stimulus ---------------------------------------------------------------

def test_window_holds_every_ordering_and_hand_overs(offset_run):
    data = offset_run[1]
    time, inputs = data[:, 0], data[:, 1:4]
    kept = time >= deck_parameter("window_start")
    assert time[-1] == pytest.approx(deck_parameter("window_stop"), rel=1e-6)

    orders = np.argsort(inputs[kept], axis=1)
    assert len({tuple(row) for row in orders}) == 6
    hand_overs = np.count_nonzero(np.diff(orders[:, 1]))
    assert hand_overs >= 4


# ---- runs that must fail ----------------------------------------------------

def test_window_past_the_transient_fails(tmp_path):
    late = 1.5 * deck_parameter("window_stop")
    with pytest.raises(spice.SpiceError):
        peak(bench(stand_in("0.03"), f".param window_start={late:g}\n"), tmp_path)
    log = (tmp_path / "track.log").read_text()
    assert "track: empty window" in log and not FIGURE.search(log)


def test_transient_cut_short_fails(tmp_path):
    # the square root goes negative at 0.6 ms and stops the transient there
    with pytest.raises(spice.SpiceError):
        peak(bench(stand_in("0.01 * sqrt(0.6e-3 - time)")), tmp_path)
    log = (tmp_path / "track.log").read_text()
    assert "track: transient ended at" in log and not FIGURE.search(log)


def test_missing_dut_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        peak(bench(""), tmp_path)


# ---- sized median3 ----------------------------------------------------------

def test_printed_peak_matches_the_waveforms(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} is missing; 'make netlists' builds it"
    printed = peak(bench(f".include {NETLIST}\n"), tmp_path)

    data = spice.read_wrdata(tmp_path / "track.txt", 4)
    time, inputs, out = data[:, 0], data[:, 1:4], data[:, 4]
    kept = time >= deck_parameter("window_start")
    computed = np.max(np.abs(out[kept] - np.median(inputs[kept], axis=1))) * 1e3
    assert printed == pytest.approx(computed, rel=0.02)
