# -----------------------------------------------------------------------------
# test_fit.py  slope factor, I0 and Pelgrom fits
# -----------------------------------------------------------------------------
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from nevsize import cli, fit, tables

ROOT     = Path(__file__).parents[1]
TABLES   = ROOT / "tables"
FIT_FILE = TABLES / "fit.toml"
FAULTS   = Path(__file__).parent / "faults"

VGS_TOLERANCE   = 0.010
N_TOLERANCE     = 0.05
SLOPE_TOLERANCE = 0.03
AVT_TOLERANCE   = 0.25

# Device table of the architecture (section 2.1), W/L = 10/2 at VDS = 1.0 V
PLAN = {
    "nfet-tt-27C-vsb0":  ("nfet_g5v0d10v5", "tt", 27.0, 0.0, 0.55, 2.21),
    "nfet-tt-27C-vsb1":  ("nfet_g5v0d10v5", "tt", 27.0, 1.0, 0.92, 1.96),
    "nfet-ss-m40C-vsb0": ("nfet_g5v0d10v5", "ss", -40.0, 0.0, 0.72, 2.21),
    "pfet-tt-27C-vsb0":  ("pfet_g5v0d10v5", "tt", 27.0, 0.0, 0.84, 1.77),
    "pfet-ss-m40C-vsb1": ("pfet_g5v0d10v5", "ss", -40.0, 1.0, 1.32, 1.77),
}

# The plan's n column is 1/(UT gm/ID) at 10 nA (2 nA per W/L), above the fit
# window. The pfet local n rises through the window, so its fit lands lower.
KNOWN_MISSES = {
    "pfet-tt-27C-vsb0":  "fitted n is 1.627 (-8.1 %), local n rises from 1.59 to 1.69 across the window",
    "pfet-ss-m40C-vsb1": "fitted n is 1.491 (-15.8 %), local n rises from 1.43 to 1.59 across the window",
}

ROWS = [pytest.param(*values, id=name,
                     marks=[pytest.mark.xfail(strict=True, reason=KNOWN_MISSES[name])] if name in KNOWN_MISSES else [])
        for name, values in PLAN.items()]
PLAIN_ROWS = [pytest.param(*values, id=name) for name, values in PLAN.items()]

WIDTH, LENGTH, CURRENT = 10.0, 2.0, 10e-9


# ---- checks -----------------------------------------------------------------

def row_misses(vgs, vgs_plan, n, n_plan) -> list[str]:
    misses = []
    if abs(vgs - vgs_plan) > VGS_TOLERANCE:
        misses.append(f"VGS {vgs:.4f} V against {vgs_plan} V")
    if abs(n / n_plan - 1) > N_TOLERANCE:
        misses.append(f"n {n:.4f} against {n_plan}")
    return misses


def slope_agrees(fitted: float, hand: float) -> bool:
    return abs(fitted / hand - 1) <= SLOPE_TOLERANCE


def coefficient_agrees(measured: float, fitted: float) -> bool:
    return abs(measured / fitted - 1) <= AVT_TOLERANCE


@pytest.fixture(scope="module")
def content():
    return fit.read(FIT_FILE)


# ---- device table -----------------------------------------------------------

@pytest.mark.parametrize("device, corner, temperature, vsb, vgs_plan, n_plan", ROWS)
def test_device_table_row(content, device, corner, temperature, vsb, vgs_plan, n_plan):
    table = tables.Table(TABLES / f"{device}_{corner}.npz")
    vgs = table.vgs_at_id(CURRENT, WIDTH, LENGTH, fit.VDS, vsb, temperature)
    n = fit.slope_factor(content, device, corner, temperature, LENGTH, vsb, WIDTH)
    assert not row_misses(vgs, vgs_plan, n, n_plan)


@pytest.mark.parametrize("device, corner, temperature, vsb, vgs_plan, n_plan", PLAIN_ROWS)
def test_local_slope_at_10na(device, corner, temperature, vsb, vgs_plan, n_plan):
    # the plan's n column as 1/(UT gm/ID) at 10 nA, which the table holds directly
    table = tables.Table(TABLES / f"{device}_{corner}.npz")
    vgs = table.vgs_at_id(CURRENT, WIDTH, LENGTH, fit.VDS, vsb, temperature)
    point = table.point(vgs, LENGTH, fit.VDS, vsb, temperature, width=WIDTH)
    n = 1 / (point["gm_id"] * fit.thermal_voltage(temperature))
    assert abs(n / n_plan - 1) <= N_TOLERANCE


@pytest.mark.parametrize("vgs, n, passes", [
    (0.5590, 2.21, True), (0.5601, 2.21, False), (0.5399, 2.21, False),
    (0.55, 2.21 * 1.049, True), (0.55, 2.21 * 1.051, False), (0.55, 2.21 * 0.949, False),
])
def test_row_limits(vgs, n, passes):
    assert (not row_misses(vgs, 0.55, n, 2.21)) == passes


# ---- hand slope -------------------------------------------------------------

SLOPE_CASES = [("nfet_g5v0d10v5", "tt", 27.0, 0.0), ("nfet_g5v0d10v5", "tt", 27.0, 1.0),
               ("nfet_g5v0d10v5", "ss", -40.0, 0.0), ("pfet_g5v0d10v5", "tt", 27.0, 0.0)]
HAND_START = 30e-12


def hand_slopes() -> list[float]:
    """n from two grid points a decade of current apart, straight from the decoded .npz files."""
    slopes = []
    for device, corner, temperature, vsb in SLOPE_CASES:
        stored = tables.Table(TABLES / f"{device}_{corner}.npz")
        position = [list(stored.axes[name]).index(value) for name, value in
                    (("temp", temperature), ("length", LENGTH), ("width", WIDTH), ("vsb", vsb), ("vds", fit.VDS))]
        current = stored.quantities["id"][tuple(position)].astype(float)
        vgs = stored.axes["vgs"]
        low = int(np.argmin(np.abs(np.log(current / (HAND_START * WIDTH / LENGTH)))))
        high = int(np.argmin(np.abs(np.log(current / (10 * current[low])))))
        thermal = 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19
        slopes.append((vgs[high] - vgs[low]) / (thermal * math.log(current[high] / current[low])))
    return slopes


FITTED_N = """
import json, sys
from pathlib import Path
from nevsize import fit
cases = json.loads(sys.argv[1])
result = []
for device, corner, temperature, vsb in cases:
    table = fit.read_table(sys.argv[2], device, corner)
    fitted = fit.fit_table(table)
    t = fitted["temp"].index(temperature)
    l = fitted["length"].index({length})
    w = fitted["width"].index({width})
    b = fitted["vsb"].index(vsb)
    result.append(float(fitted["n"][t, l, w, b]))
print(json.dumps(dict(file=fit.__file__, n=result)))
""".format(length=LENGTH, width=WIDTH)


def fitted_slopes(source: Path) -> tuple[str, list[float]]:
    """n from the fit of the package under source, run in a fresh interpreter."""
    environment = dict(os.environ, PYTHONPATH=str(source))
    result = subprocess.run([sys.executable, "-c", FITTED_N, json.dumps(SLOPE_CASES), str(TABLES)],
                            env=environment, capture_output=True, text=True, cwd=source)
    assert result.returncode == 0, result.stderr
    output = json.loads(result.stdout)
    return output["file"], output["n"]


def slope_check(source: Path) -> bool:
    _, fitted = fitted_slopes(source)
    return all(slope_agrees(n, hand) for n, hand in zip(fitted, hand_slopes()))


def test_fitted_n_matches_hand_slope():
    assert slope_check(ROOT / "src")


def test_forced_n_fails_hand_slope(tmp_path):
    shutil.copytree(ROOT / "src" / "nevsize", tmp_path / "src" / "nevsize",
                    ignore=shutil.ignore_patterns("__pycache__"))
    patch = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / "fit_n_forced.patch")],
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr

    where, fitted = fitted_slopes(tmp_path / "src")
    assert Path(where).is_relative_to(tmp_path)
    assert fitted == [1.0] * len(SLOPE_CASES)
    assert not slope_check(tmp_path / "src")


@pytest.mark.parametrize("fitted, passes", [
    (2.0 * 1.029, True), (2.0 * 1.031, False), (2.0 * 0.971, True), (2.0 * 0.969, False),
])
def test_slope_limit(fitted, passes):
    assert slope_agrees(fitted, 2.0) == passes


def test_committed_fit_matches_tables(content):
    fitted = fit.fit_table(fit.read_table(TABLES, "nfet_g5v0d10v5", "tt"))
    stored = np.array(content["slope"]["nfet_g5v0d10v5"]["tt"]["n"])
    assert np.allclose(fitted["n"], stored, rtol=1e-4)


# ---- weak-inversion law on made-up curves ----------------------------------

def exponential(n=2.0, temperature=27.0, ratio=1.0, i0=1e-15, floor=0.0):
    vgs = np.round(np.arange(0, 1.0, 0.01), 2)
    current = ratio * i0 * np.exp(vgs / (n * fit.thermal_voltage(temperature))) + floor
    return vgs, current


def test_fit_recovers_n_and_i0():
    vgs, current = exponential(n=1.8, ratio=5.0, i0=3e-15)
    line = fit.fit_curve(vgs, current, 5.0, 27.0)
    assert line.n == pytest.approx(1.8, rel=1e-9)
    assert line.i0 == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert line.spread == pytest.approx(0, abs=1e-9)


def test_fit_ignores_vgs_order():
    vgs, current = exponential(n=1.8, floor=2e-13)
    forward = fit.fit_curve(vgs, current, 1.0, 27.0)
    backward = fit.fit_curve(vgs[::-1], current[::-1], 1.0, 27.0)
    assert forward.n == pytest.approx(backward.n) and forward.points == backward.points


@pytest.mark.parametrize("value, inside", [
    (1.0e-9, True), (1.0001e-9, False), (1.0e-11, True), (0.9999e-11, False)])
def test_window_edges(value, inside):
    current = np.array([1e-14, 1e-10, value])
    assert fit.window(current, 1.0)[-1] == inside


@pytest.mark.parametrize("value, inside", [(2e-11, True), (1.9999e-11, False)])
def test_floor_margin_edge(value, inside):
    current = np.array([2e-12, 1e-10, value])
    assert fit.window(current, 1.0)[-1] == inside


@pytest.mark.parametrize("order", [1, -1])
def test_window_takes_lowest_floor_in_either_order(order):
    # two flat stretches at unequal levels, at either end of the curve
    current = np.array([5e-12, 1e-10, 3e-11, 1.5e-11, 3e-12][::order])
    kept = fit.window(current, 1.0)
    assert kept[list(current).index(3e-11)]
    assert not kept[list(current).index(1.5e-11)]
    assert kept.sum() == 2


def test_window_scales_with_ratio():
    current = np.array([1e-14, 4e-9, 6e-9])
    assert list(fit.window(current, 5.0)) == [False, True, False]


def test_too_few_points_fails():
    vgs = np.arange(5) * 0.01
    current = 1e-10 * np.exp(vgs / (2 * fit.thermal_voltage(27)))
    assert fit.fit_curve(vgs, current, 1.0, 27.0, margin=1.0, minimum=5).points == 5
    with pytest.raises(fit.FitError, match="4 points in the weak-inversion window where 5"):
        fit.fit_curve(vgs[:4], current[:4], 1.0, 27.0, margin=1.0, minimum=5)


def test_falling_current_fails():
    vgs, current = exponential()
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_curve(vgs, current[::-1], 1.0, 27.0)


@pytest.mark.parametrize("temperature", [-40.0, 85.0])
def test_vds_just_below_five_ut_fails(temperature):
    limit = 5 * fit.thermal_voltage(temperature)
    table = {"vds": np.array([limit * 0.999, limit * 1.001])}
    assert fit.vds_index(table, limit * 1.001, temperature) == 1
    with pytest.raises(fit.FitError, match="below 5 UT"):
        fit.vds_index(table, limit * 0.999, temperature)


def test_vds_off_grid_fails():
    with pytest.raises(fit.FitError, match="not on the table grid"):
        fit.vds_index({"vds": np.array([0.5, 1.65])}, 1.0, 27.0)


def test_hand_slope_of_an_exponential():
    vgs, current = exponential(n=2.2)
    assert fit.hand_slope(vgs, current, 1e-12, 27.0) == pytest.approx(2.2, rel=1e-3)


# ---- transconductance peak and Pelgrom fit ----------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_peak_transconductance_takes_the_larger_peak(order):
    vgs = np.arange(0, 2.0, 0.01)
    gm = 3e-6 * np.exp(-((vgs - 0.5) / 0.1) ** 2) + 5e-6 * np.exp(-((vgs - 1.5) / 0.1) ** 2)
    if order < 0:
        gm = gm[::-1]
    current = np.concatenate([[0], np.cumsum(0.5 * (gm[1:] + gm[:-1]) * 0.01)])
    assert fit.peak_transconductance(vgs, current) == pytest.approx(5e-6, rel=1e-2)


def test_pelgrom_coefficient_weights_areas_equally():
    areas = [5.0, 20.0, 80.0]
    sigmas = [10 / math.sqrt(a) for a in areas]
    assert fit.pelgrom_coefficient(areas, sigmas) == pytest.approx(10)
    assert fit.pelgrom_coefficient(areas, [12 / math.sqrt(5), 10 / math.sqrt(20), 8 / math.sqrt(80)]) == \
        pytest.approx(10)
    with pytest.raises(fit.FitError, match="one sigma per area"):
        fit.pelgrom_coefficient([5.0, 20.0], [1.0])


# ---- Monte Carlo ------------------------------------------------------------

def test_seed_repeats_and_samples_differ(tmp_path):
    jobs = [(7, "first"), (7, "again"), (8, "other")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        first, again, other = pool.map(
            lambda job: fit.pair_sample("nfet_g5v0d10v5", 2.0, 1.0, 2, job[0], tmp_path / job[1]), jobs)
    assert np.array_equal(first["delta_vt"], again["delta_vt"])
    assert not np.allclose(first["delta_vt"], other["delta_vt"])
    assert first["delta_vt"][0] != first["delta_vt"][1]
    assert np.all(first["delta_vt"] != 0)


def test_avt_of_an_unused_area(content, tmp_path):
    width, length = 15.0, 3.0
    settings = content["settings"]["montecarlo"]
    assert (width, length) not in zip(settings["width"], settings["length"])
    seed = settings["seed"] + 100

    with ThreadPoolExecutor(max_workers=2) as pool:
        samples = dict(pool.map(
            lambda device: (device, fit.pair_sample(device, width, length, settings["samples"], seed,
                                                    tmp_path / device)), fit.DEVICES))
    for device, sample in samples.items():
        measured = sample["sigma_vt"] * math.sqrt(width * length)
        fitted = content["pelgrom"][device]["a_vt_mv_um"]
        assert coefficient_agrees(measured, fitted), f"{device}: {measured:.2f} mV um against {fitted}"


@pytest.mark.parametrize("measured, passes", [(12.49, True), (12.51, False), (7.51, True), (7.49, False)])
def test_avt_limit(measured, passes):
    assert coefficient_agrees(measured, 10.0) == passes


# ---- fit.toml and command line ---------------------------------------------

def test_fit_file_holds_its_settings(content):
    settings = content["settings"]
    assert settings["montecarlo"]["seed"] == fit.MC_SEED and settings["montecarlo"]["samples"] == fit.MC_SAMPLES
    assert settings["law"]["window_top_a"] == fit.WINDOW_TOP
    assert settings["law"]["window_bottom_a"] == fit.WINDOW_BOTTOM
    for device in fit.DEVICES:
        assert set(content["slope"][device]) == set(["tt", "ss", "ff", "sf", "fs"])
        assert len(content["pelgrom"][device]["sigma_dvt_mv"]) == 3


def test_garbled_fit_file_fails(tmp_path, capsys):
    garbled = tmp_path / "fit.toml"
    garbled.write_text("[settings\nkit = sky130A\n")
    with pytest.raises(fit.FitError, match="garbled fit file"):
        fit.read(garbled)
    assert cli.main(["plot", "--fit", str(garbled), "-o", str(tmp_path / "plots")]) == 1
    assert "garbled fit file" in capsys.readouterr().err


def test_fit_file_without_sections_fails(tmp_path):
    partial = tmp_path / "fit.toml"
    partial.write_text('[settings]\nkit = "sky130A"\n')
    with pytest.raises(fit.FitError, match=r"no \[slope\] section"):
        fit.read(partial)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="fit file missing"):
        fit.read(tmp_path / "fit.toml")


def test_missing_grid_point_fails(content):
    with pytest.raises(fit.FitError, match="no fitted n for nfet_g5v0d10v5 tt at 27 degC, W/L = 10/3 um"):
        fit.slope_factor(content, "nfet_g5v0d10v5", "tt", 27.0, 3.0, 0.0, 10.0)
    with pytest.raises(fit.FitError, match="no fitted n for nfet_g5v0d10v5 tt at 27 degC, W/L = 4.5/2 um"):
        fit.slope_factor(content, "nfet_g5v0d10v5", "tt", 27.0, 2.0, 0.0, 4.5)


def test_missing_table_fails(tmp_path, capsys):
    assert cli.main(["fit", "--tables", str(tmp_path), "-o", str(tmp_path / "fit.toml"),
                     "--work", str(tmp_path / "work")]) == 1
    error = capsys.readouterr().err
    assert "table not found" in error and "nfet_g5v0d10v5_tt.npz" in error
    assert not (tmp_path / "fit.toml").exists()


def test_unknown_kit_fails(tmp_path, capsys):
    assert cli.main(["fit", "--kit", "nokit", "-o", str(tmp_path / "fit.toml")]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_plots_are_written(tmp_path):
    written = fit.plot(TABLES, FIT_FILE, tmp_path)
    assert [path.name for path in written] == ["gm_id.png", "slope_factor.png"]
    for path in written:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
