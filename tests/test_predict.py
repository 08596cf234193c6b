# -----------------------------------------------------------------------------
# test_predict.py  predictions of median3 against hand calculations and tables
# -----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from nevsize import fit, predict, tables

ROOT = Path(__file__).parents[1]

HAND = {"w_in": 25, "l_in": 0.5, "w_load": 2, "l_load": 2, "w_bleed": 2, "l_bleed": 16, "w_clamp": 0.42,
        "l_clamp": 4, "w_steer": 4, "l_steer": 1, "w_ptail": 6, "w_stail": 4.5, "l_tail": 4, "w_nbias": 10,
        "w_pbleed": 2.2, "w_cstack": 6, "l_cstack": 1, "w_csink": 1, "w_switch": 1, "l_switch": 0.5,
        "w_mirror": 2, "l_mirror": 20, "w_mcas": 4, "l_mcas": 2, "w_comp": 30, "l_comp": 30}


@pytest.fixture(scope="module")
def source():
    return predict.data(str(ROOT / "tables"))


@pytest.fixture(scope="module")
def point(source):
    return predict.operating_point(HAND, 20e-9, 200e-15, "tt", None, source)


@pytest.fixture(scope="module")
def figures(source):
    return {name: predict.predict(HAND, None, name, source, tracking=False) for name in ("tt", "ss_cold")}


# ---- transconductance -------------------------------------------------------

def test_gm_is_current_over_n_ut():
    assert predict.transconductance(6e-9, 1.9, 27.0) == pytest.approx(6e-9 / (1.9 * 0.025865), rel=1e-3)


def test_gm_matches_table(point, source):
    table = source.table(predict.NFET, "tt")
    current, width, length = point.currents["pre"] / 2, 2 * HAND["w_in"], HAND["l_in"]
    vsb = point.voltages["pre_source"]
    vds = point.voltages["node"] - vsb
    vgs = table.vgs_at_id(current, width, length, vds, vsb, 27.0)
    expected = table.point(vgs, length, vds, vsb, 27.0)["gm"] * width / table.width
    assert point.gm["in"] == pytest.approx(expected, rel=0.03)


def test_pair_gm_by_hand(point):
    thermal = fit.thermal_voltage(27.0)
    assert point.gm["in"] == pytest.approx(point.currents["pre"] / 2 / (point.slopes["in"] * thermal), rel=1e-6)
    assert point.gm["steer"] == pytest.approx(point.currents["steer"] / 2 / (point.slopes["steer"] * thermal),
                                              rel=1e-6)
    # hand sizing: 6 nA a side at n = 1.9 gives 122 nS
    assert point.gm["in"] == pytest.approx(122e-9, rel=0.1)


# ---- figures against hand calculations --------------------------------------

def test_slew_is_is_over_cl(figures):
    tt = figures["tt"]
    assert tt["slew_v_ms"] == pytest.approx(tt["is_na"] / tt["cl_ff"] * 1e3, rel=1e-6)
    # 9 nA into about 2.1 pF
    assert tt["slew_v_ms"] == pytest.approx(9 / 2.1, rel=0.2)


def test_load_holds_mim_and_gates(point):
    mim = 2e-15 * 30.15 ** 2
    assert point.capacitances["compensation"] == pytest.approx(mim, rel=1e-9)
    assert 200e-15 + mim < point.capacitances["output"] < 200e-15 + mim + 200e-15


def test_tie_error_is_a_over_a_artanh_half(figures):
    tt = figures["tt"]
    assert tt["tie_ideal_mv"] == pytest.approx(tt["a_mv"] / tt["gain"] * math.atanh(0.5), rel=1e-6)
    assert tt["tie_error_mv"] == pytest.approx(tt["tie_ideal_mv"], rel=0.1)


def test_settling_against_single_pole(figures):
    tt = figures["tt"]
    unity = tt["gain"] * tt["is_na"] * 1e-9 / (tt["a_mv"] * 1e-3) / (tt["cl_ff"] * 1e-15)
    single = math.log(100) / unity * 1e6
    assert single / 2 < tt["settle_us"] < single * 2


def test_startup_against_slew(figures):
    for corner in ("tt", "ss_cold"):
        result = figures[corner]
        slew_time = 1.5 / result["slew_v_ms"] * 1e3
        assert slew_time * 0.8 < result["startup_us"] < slew_time * 1.5


def test_sigma_terms(point, source):
    input_term = source.fits["pelgrom"][predict.NFET]["a_vt_mv_um"] * 1e-3 / math.sqrt(50 * 0.5)
    assert point.sigma_terms["input pair"] == pytest.approx(input_term, rel=1e-9)
    mirror = point.sigma_terms["mirror gain error"]
    assert point.sigma_terms["summing mirrors"] == pytest.approx(
        1.5 * mirror * point.width_steer / point.gain, rel=1e-9)
    total = math.sqrt(sum(value ** 2 for name, value in point.sigma_terms.items() if name != "mirror gain error"))
    assert predict.sigma(point) == pytest.approx(total, rel=1e-9)


def test_poles_and_overshoot(figures):
    for result in figures.values():
        assert result["pre_pole_mrad_s"] > 2 * result["unity_mrad_s"]
        assert 0 <= result["overshoot_pct"] < 20


def test_cold_corner_has_narrower_transition(figures):
    assert figures["ss_cold"]["a_mv"] < figures["tt"]["a_mv"]


# ---- limits and bad inputs --------------------------------------------------

def test_bias_just_outside_the_tables(source):
    predict.operating_point(HAND, 20e-9, 200e-15, "tt", None, source)
    with pytest.raises(tables.TableError, match="outside"):
        predict.operating_point(HAND, 2e-3, 200e-15, "tt", None, source)


def test_bleed_past_the_half_tail_fails(source):
    with pytest.raises(predict.PredictError, match="bleed"):
        predict.operating_point(dict(HAND, w_pbleed=3.2), 20e-9, 200e-15, "tt", None, source)
    predict.operating_point(dict(HAND, w_pbleed=2.6), 20e-9, 200e-15, "tt", None, source)


def test_unknown_corner_fails(source):
    with pytest.raises(predict.PredictError, match="unknown corner 'tt_hot'"):
        predict.operating_point(HAND, 20e-9, 200e-15, "tt_hot", None, source)


def test_missing_size_fails(source):
    values = dict(HAND)
    del values["w_mirror"]
    with pytest.raises(predict.PredictError, match="w_mirror"):
        predict.operating_point(values, 20e-9, 200e-15, "tt", None, source)


def test_missing_table_fails(tmp_path):
    (tmp_path / "fit.toml").write_text((ROOT / "tables" / "fit.toml").read_text())
    source = predict.data(str(tmp_path))
    with pytest.raises(tables.TableError, match="table not found"):
        predict.operating_point(HAND, 20e-9, 200e-15, "tt", None, source)


def test_missing_fit_fails(tmp_path):
    with pytest.raises(fit.FitError, match="fit file missing"):
        predict.data(str(tmp_path))
