# -----------------------------------------------------------------------------
# test_check.py  prediction check over the sized cases
# -----------------------------------------------------------------------------
import math
import re
import tempfile
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from nevsize import check, cli, corners, fit, kit, netlist, params

ROOT     = Path(__file__).parents[1]
CASES    = ROOT / "tests" / "cases"
RAW      = ROOT / "build" / "xschem" / "median3.spice"
HAND     = ROOT / "design" / "params" / "median3.spice"
FIT_FILE = ROOT / "tables" / "fit.toml"
LIMITS   = ROOT / "signoff" / "prefilter.limits.toml"

CASE_TEXT = """\
[case]
corner = "tt"
seed   = 3

[spec]
vdd_v        = 3.3
ibias_na     = 20
load_ff      = 200
input_low_v  = 0.8
input_high_v = 2.5
"""

LIMITS_TEXT = """
[limits]
supply_na         = 250
comparator_na     = 40
static_error_mv   = 10
static_sigma_mv   = 25
tracking_error_mv = 50
"""


def make_case(corner: str = "tt", seed: int = 1, bias: float = 20e-9, load: float = 200e-15, **extra):
    where = corners.read(LIMITS)[corner]
    return check.Case("one", Path("one.toml"), where, seed, bias, load, where.vdd, **extra)


def rows(inside: int, total: int) -> list[check.Row]:
    return [check.Row(f"case{k}", "gm_in", 1.0 if k < inside else 2.0, 1.0) for k in range(total)]


def every_quantity(cases: int, inside: dict | None = None) -> list[check.Row]:
    """Rows of every quantity over the cases; inside gives how many agree, all by default."""
    inside = inside or {}
    return [check.Row(f"case{k}", quantity, 1.0 if k < inside.get(quantity, cases) else 2.0, 1.0)
            for k in range(cases) for quantity in check.QUANTITIES]


# ---- 25 % rule --------------------------------------------------------------

@pytest.mark.parametrize("predicted, simulated, agrees", [
    (1.24, 1.0, True),
    (1.26, 1.0, False),
    (0.76, 1.0, True),
    (0.74, 1.0, False),
    (1.0, 1.0 / 1.24, True),
    (1.0, 1.0 / 1.26, False),
])
def test_within_25_percent(predicted, simulated, agrees):
    assert check.within(predicted, simulated) is agrees


@pytest.mark.parametrize("predicted, simulated, expected", [(3.0, 2.0, 1.5), (2.0, 3.0, 2.0 / 3.0)])
def test_ratio_is_prediction_over_simulation(predicted, simulated, expected):
    assert check.ratio(predicted, simulated) == pytest.approx(expected)


@pytest.mark.parametrize("predicted, simulated", [(1.0, 0.0), (1.0, -1.0), (0.0, 1.0), (math.nan, 1.0)])
def test_ratio_of_bad_values_fails(predicted, simulated):
    with pytest.raises(check.CheckError):
        check.ratio(predicted, simulated)


# ---- share ------------------------------------------------------------------

def test_share_counts_rows_within():
    assert check.share(rows(3, 4)) == pytest.approx(0.75)


@pytest.mark.parametrize("quantity", check.QUANTITIES)
def test_quantity_at_80_percent_passes(quantity):
    compared = every_quantity(5, {quantity: 4})
    assert check.shares(compared)[quantity] == (4, 5)
    assert check.passes(compared)


@pytest.mark.parametrize("inside, total", [(3, 4), (7, 9), (39, 49)])
@pytest.mark.parametrize("quantity", check.QUANTITIES)
def test_quantity_just_below_80_percent_fails(quantity, inside, total):
    compared = every_quantity(total, {quantity: inside})
    assert check.share(compared) > check.SHARE
    assert not check.passes(compared)


@pytest.mark.parametrize("quantity", check.QUANTITIES)
def test_one_quantity_wrong_in_every_case_fails(quantity):
    # The pooled share of the other four quantities still reaches 80 %.
    compared = every_quantity(12, {quantity: 0})
    assert check.share(compared) >= check.SHARE
    assert not check.passes(compared)
    text = check.summary(compared)
    assert sum(line.startswith("  miss:cases:") and line.split()[0].endswith(f":{quantity}")
               for line in text.splitlines()) == 12
    line = next(line for line in text.splitlines() if f"share:{quantity} " in line)
    assert "0 of 12" in line and line.endswith("FAIL")
    assert text.splitlines()[-1] == "nevsize check: FAIL"


@pytest.mark.parametrize("quantity", check.QUANTITIES)
def test_missing_quantity_rows_fail(quantity):
    compared = [row for row in every_quantity(10) if row.quantity != quantity]
    assert check.share(compared) == 1.0
    assert not check.passes(compared)
    line = next(line for line in check.summary(compared).splitlines() if f"share:{quantity} " in line)
    assert "no cases" in line and line.endswith("FAIL")


def test_failed_row_fails_a_good_share():
    compared = every_quantity(10)
    compared.append(check.Row("broken", "sigma_mv", 6.0, failure="no simulated value"))
    assert all(inside / total > 0.8 for inside, total in check.shares(compared).values())
    assert not check.passes(compared)


def test_no_rows_fails():
    with pytest.raises(check.CheckError):
        check.share([])
    assert not check.passes([])


def test_summary_prints_each_share_and_the_verdict():
    text = check.summary(every_quantity(5, {"settle_us": 4}))
    shares = [line for line in text.splitlines() if line.startswith("nevsize check: share:")]
    assert [line.split()[2].removeprefix("share:") for line in shares] == list(check.QUANTITIES)
    assert all(line.endswith("pass") for line in shares)
    assert "4 of 5" in next(line for line in shares if "share:settle_us" in line)
    assert "miss:cases:case4:settle_us" in text
    assert text.splitlines()[-1] == "nevsize check: PASS"


def test_summary_lists_misses_and_failures():
    compared = every_quantity(5, {"gm_in": 4})
    compared.append(check.Row("broken", "startup_us", 300.0, failure="start-up run: no data"))
    text = check.summary(compared)
    assert "miss:cases:case4:gm_in" in text
    assert "failed:cases:broken:startup_us" in text
    assert text.splitlines()[-1].endswith("FAIL")


def test_markdown_report_holds_shares_table_and_misses():
    compared = every_quantity(5, {"sigma_mv": 3})
    text = check.markdown(compared, 5)
    assert text.startswith("# Prediction check of median3")
    assert "| sigma_mv | 3 | 5 | 60.0 % | FAIL |" in text
    assert "| gm_in | 5 | 5 | 100.0 % | pass |" in text
    assert "| case4 | sigma_mv | 2 | 1 | mV | 2.000 | no |" in text
    assert "- `miss:cases:case3:sigma_mv" in text
    assert text.rstrip().endswith("FAIL")


def test_missing_simulated_quantity_is_a_failure():
    case = make_case(predicted={quantity: 1.0 for quantity in check.QUANTITIES})
    simulated = {"gm_in": 1e-9, "gm_steer": 1e-9, "settle_us": 1.0, "startup_us": 1.0}
    compared = {row.quantity: row for row in check.compare(case, simulated, {})}
    assert compared["sigma_mv"].failure
    assert compared["gm_in"].within


# ---- measurements -----------------------------------------------------------

def exponential(tau: float, start: float, before: float, after: float, stop: float, points: int = 20001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, before, after + (before - after) * np.exp(-(time - start) / tau))
    return np.column_stack([time, value])


@pytest.mark.parametrize("sense", [1, -1])
def test_settling_of_an_exponential(sense):
    tau = 5e-6
    final = 1.65 + sense * check.STEP_V
    data = exponential(tau, check.STEP_AT, 1.65, final, 200e-6)
    assert check.settling(data, final) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_takes_the_last_exit():
    data = exponential(5e-6, check.STEP_AT, 1.65, 1.70, 200e-6)
    spike = (data[:, 0] > 100e-6) & (data[:, 0] < 101e-6)
    data[spike, 1] += 1e-3
    assert check.settling(data, 1.70) == pytest.approx(101e-6 - check.STEP_AT, abs=0.05e-6)


def test_settling_band_edges():
    band = check.SETTLE_BAND * check.STEP_V
    time = np.array([0, 10e-6, 20e-6, 30e-6, 40e-6])
    inside = np.column_stack([time, 1.70 + np.array([-0.05, -0.05, 2 * band, 0.99 * band, 0])])
    assert check.settling(inside, 1.70) == pytest.approx(20e-6 + 10e-6 / 1.01 - check.STEP_AT, rel=1e-6)
    past = inside.copy()
    past[-1, 1] = 1.70 + 1.01 * band
    with pytest.raises(check.CheckError, match="outside"):
        check.settling(past, 1.70)


def test_settling_without_an_exit_fails():
    data = np.column_stack([np.linspace(0, 1e-4, 11), np.full(11, 1.70)])
    with pytest.raises(check.CheckError, match="never leaves"):
        check.settling(data, 1.70)


def test_sigma_of_known_samples():
    values = 1.65 + 1e-3 * np.array([-2.0, 0.0, 2.0, 4.0])
    assert check.sigma(values, 1.65) == pytest.approx(np.std([-2, 0, 2, 4], ddof=1))


def test_sigma_of_one_sample_fails():
    with pytest.raises(check.CheckError):
        check.sigma([1.65], 1.65)


# ---- garbled or missing results ---------------------------------------------

def test_log_without_the_measure_fails():
    log = "gm_steer = 8.8e-08\nfinal_v = 1.69979\n"
    assert check.printed(log, "gm_steer") == pytest.approx(8.8e-8)
    with pytest.raises(check.CheckError, match="no gm_in"):
        check.printed(log, "gm_in")


def test_garbled_measure_fails():
    with pytest.raises(check.CheckError):
        check.printed("gm_in = nan\n", "gm_in")
    with pytest.raises(check.CheckError):
        check.printed("gm_in = 1e-7\ngm_in = 2e-7\n", "gm_in")


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_empty_wrdata_file_fails(tmp_path):
    (tmp_path / "step.txt").write_text("")
    with pytest.raises(check.CheckError):
        check.waveform(tmp_path / "step.txt")


def test_missing_and_garbled_wrdata_files_fail(tmp_path):
    with pytest.raises(check.CheckError, match="missing"):
        check.waveform(tmp_path / "step.txt")
    (tmp_path / "step.txt").write_text("0 1.65\n1e-6 garbled\n")
    with pytest.raises(check.CheckError):
        check.waveform(tmp_path / "step.txt")


def test_run_without_measures_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(check, "run", lambda deck, folder, name: "No. of Data Rows : 1\n")
    case = make_case()
    for function in (check.run_step, check.run_startup, check.run_mismatch, check.run_track):
        with pytest.raises(check.CheckError):
            function(case, tmp_path / function.__name__, "models.lib")


# ---- tracking bench ---------------------------------------------------------

BENCH = ROOT / "benches" / "track.spice"


def test_track_deck_takes_the_case(tmp_path):
    case = make_case("ss_cold", load=500e-15)
    deck = check.bench_deck(case, "models.lib", BENCH.read_text(), "tracking bench")
    assert deck.startswith("* nevsize check one  tracking bench\n")
    assert "parameters_cap_high.spice" in deck and ".temp -40" in deck
    assert ".include median3.spice" in deck and "../design/params" not in deck
    assert not re.search(r"^\.(subckt|ends)", deck, re.M | re.I) and "peak_error_mv" in deck
    assert ".param vdd=3" in deck and ".param cload=5e-13" in deck


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".param cload=200f", ""), "cload 0 times"),
    (lambda text: text + "\n.param vdd=3.3\n", "vdd 2 times"),
    (lambda text: re.sub(r"^\.ends.*$", "", text, count=1, flags=re.M), "before the last one ends"),
    (lambda text: text + "\n.subckt stray a b\n", "without .ends"),
])
def test_garbled_track_bench_fails(change, message):
    with pytest.raises(check.CheckError, match=message):
        check.bench_deck(make_case(), "models.lib", change(BENCH.read_text()), "tracking bench")


def test_missing_track_bench_fails(tmp_path):
    with pytest.raises(check.CheckError, match="tracking bench not found"):
        check.run_track(make_case(), tmp_path, "models.lib", tmp_path / "track.spice")


def test_predictor_uses_the_bench_stimulus():
    found = dict(re.findall(r"(\w+)=(\S+)", " ".join(line for line in BENCH.read_text().splitlines()
                                                    if line.startswith(".param"))))
    assert tuple(float(found[name]) for name in ("f1", "f2", "f3")) == check.predict.TRACK_FREQUENCY
    assert tuple(float(found[name]) for name in ("ph1", "ph2", "ph3")) == check.predict.TRACK_PHASE
    assert float(found["window_start"].rstrip("m")) * 1e-3 == pytest.approx(check.predict.TRACK_START)
    assert float(found["window_stop"].rstrip("m")) * 1e-3 == pytest.approx(check.predict.TRACK_STOP)


# ---- start-up bench ---------------------------------------------------------

STARTUP_BENCH = ROOT / "benches" / "startup.spice"
SETTLED       = {"c3": 77.27, "c4u": 65.37, "c4d": 35.70, "c5u": 63.03, "c5d": 49.13}


def startup_log(cases: dict = SETTLED, worst: str | None = None) -> str:
    """Figure lines as the start-up bench prints them, worst last."""
    lines = [f"settle_{name}_us = {value:g}" for name, value in cases.items()]
    lines.append(f"settle_us = {worst or f'{max(cases.values()):e}'}")
    return "\n".join(["Circuit: * nevsize check one  start-up bench", *lines, "supply_max_na = 1.8e+02", ""])


def startup_run(monkeypatch, tmp_path, log: str, predicted: float | None = None, **case):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return log

    monkeypatch.setattr(check, "run", run)
    extra = {"predicted": {"startup_us": predicted}} if predicted is not None else {}
    return check.run_startup(make_case(**case, **extra), tmp_path, "models.lib", STARTUP_BENCH), decks[0]


def window_of(deck: str) -> float:
    found = re.findall(r"^\.param\b.*?\swindow_us=(\S+)", deck, re.M)
    assert len(found) == 1
    return float(found[0])


def test_startup_deck_takes_the_case(monkeypatch, tmp_path):
    measured, deck = startup_run(monkeypatch, tmp_path, startup_log(), 50.0, corner="ss_cold", bias=40e-9,
                                 load=500e-15)
    assert deck.startswith("* nevsize check one  start-up bench\n")
    assert "parameters_cap_high.spice" in deck and ".temp -40" in deck
    assert ".include median3.spice" in deck and "../design/params" not in deck
    assert not re.search(r"^\.(subckt|ends)", deck, re.M | re.I) and "print settle_us" in deck
    assert ".param vdd=3\n" in deck and ".param cload=5e-13 ibias=4e-08" in deck
    assert ".param near=0 step_case=0\n" in deck and re.search(r"flags=0$", deck, re.M)
    assert window_of(deck) == 300
    assert measured["startup_us"] == pytest.approx(77.27)
    assert measured[check.STARTUP_CASES] == pytest.approx(SETTLED)


@pytest.mark.parametrize("predicted, window", [(None, 300), (99.9, 300), (100.0, 300), (100.1, 301),
                                               (250.0, 750)])
def test_startup_window_is_three_times_the_prediction_past_300us(monkeypatch, tmp_path, predicted, window):
    _, deck = startup_run(monkeypatch, tmp_path, startup_log(), predicted)
    assert window_of(deck) == window
    assert window_of(deck) >= 3 * (predicted or 0)


@pytest.mark.parametrize("predicted", [0.0, -5.0, math.nan, math.inf])
def test_startup_window_without_a_usable_prediction_is_the_bench_window(predicted):
    assert check.startup_window(300.0, predicted) == 300.0


@pytest.mark.parametrize("log, message", [
    (startup_log().replace("settle_us = ", "supply_us = "), "no settle_us"),
    ("No. of Data Rows : 1\n", "no settle_us"),
    (startup_log(worst="2.5e+0x"), "garbled"),
    (startup_log(worst="nan"), "garbled"),
    (startup_log(worst="-1"), "negative"),
    (startup_log() + "settle_us = 7.7e+01\n", "twice"),
    (startup_log().replace("settle_c3_us", "settle_c3_us = 1\nsettle_c3_us"), "twice"),
    (startup_log({"c3": 30.0, "c4u": -1.0}, worst="30"), "negative"),
    ("settle_us = 7.7e+01\n", "no settle line"),
])
def test_broken_startup_log_fails(monkeypatch, tmp_path, log, message):
    with pytest.raises(check.CheckError, match=message):
        startup_run(monkeypatch, tmp_path, log)


@pytest.mark.parametrize("predicted, settled, window", [(None, 299.9, 300), (110.0, 329.9, 330)])
def test_startup_just_inside_the_window_passes(monkeypatch, tmp_path, predicted, settled, window):
    measured, deck = startup_run(monkeypatch, tmp_path, startup_log({"c3": settled, "c5d": 20.0}), predicted)
    assert window_of(deck) == window and measured["startup_us"] == pytest.approx(settled)


@pytest.mark.parametrize("predicted, window", [(None, 300), (110.0, 330)])
@pytest.mark.parametrize("order", [("c3", "c5d"), ("c5d", "c3")])
def test_startup_reading_the_window_fails(monkeypatch, tmp_path, predicted, window, order):
    cases = dict(zip(order, (float(window), 20.0)))
    with pytest.raises(check.CheckError, match=f"not settled within the {window} us window \\({order[0]}\\)"):
        startup_run(monkeypatch, tmp_path, startup_log({"c3": 0, "c5d": 0} | cases), predicted)


def test_startup_worst_at_the_window_fails(monkeypatch, tmp_path):
    with pytest.raises(check.CheckError, match="not settled"):
        startup_run(monkeypatch, tmp_path, startup_log(worst="3.000000e+02"))


def test_startup_log_reporting_an_unsettled_case_fails(monkeypatch, tmp_path):
    log = startup_log().replace("settle_c4u_us", f"startup: c4u {check.NEVER_SETTLED}\nsettle_c4u_us")
    with pytest.raises(check.CheckError, match="not settled"):
        startup_run(monkeypatch, tmp_path, log)


def test_missing_startup_bench_fails(tmp_path):
    with pytest.raises(check.CheckError, match="start-up bench not found"):
        check.run_startup(make_case(), tmp_path, "models.lib", tmp_path / "startup.spice")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("window_us=300 ", ""), "window_us 0 times"),
    (lambda text: text.replace("window_us=300 ", "window_us=long "), "not a plain number"),
    (lambda text: text.replace(" ibias=20n", " ibias_nominal=20n"), "ibias 0 times"),
])
def test_garbled_startup_bench_fails(tmp_path, change, message):
    bench = tmp_path / "startup.spice"
    bench.write_text(change(STARTUP_BENCH.read_text()))
    with pytest.raises(check.CheckError, match=message):
        check.run_startup(make_case(), tmp_path, "models.lib", bench)


def test_startup_cases_reach_the_report():
    case = make_case(predicted={**{quantity: 1.0 for quantity in check.QUANTITIES}, "startup_us": 80.0,
                                "startup_c3_us": 80.0, "startup_c2_us": 10.0})
    simulated = {"gm_in": 1e-9, "gm_steer": 1e-9, "settle_us": 1.0, "startup_us": 77.27, "tracking_mv": 1.0,
                 "sigma_mv": 1.0, check.STARTUP_CASES: SETTLED}
    compared = check.compare(case, simulated, {})
    row = next(row for row in compared if row.quantity == "startup_us")
    assert row.within and row.detail["c3"] == (80.0, 77.27) and row.detail["c4u"] == (None, 65.37)
    assert "c2" not in row.detail
    text = check.markdown(compared, 1)
    assert "| case | c3 | c4u | c4d | c5u | c5d |" in text
    assert "| one | 80 / 77.27 | - / 65.37 | - / 35.7 | - / 63.03 | - / 49.13 |" in text


@pytest.mark.parametrize("order", [("c3", "c5d"), ("c5d", "c3")])
def test_startup_is_compared_over_the_cases_that_ran(order):
    # c9 reads longest in the model, but the bench left it out
    predicted = {"startup_us": 90.0, "startup_c3_us": 80.0, "startup_c5d_us": 40.0, "startup_c9_us": 90.0}
    assert check.predicted_startup(predicted, {name: 1.0 for name in order}) == 80.0
    assert check.predicted_startup(predicted, {"c3": 1.0, "c9": 1.0}) == 90.0


def test_startup_without_every_case_predicted_takes_the_worst():
    predicted = {"startup_us": 90.0, "startup_c3_us": 80.0}
    assert check.predicted_startup(predicted, {"c3": 1.0, "c4u": 1.0}) == 90.0
    assert check.predicted_startup(predicted, {}) == 90.0


def test_predicted_startup_cases_are_kept(monkeypatch):
    figures = {"gm_in": 1e-7, "gm_steer": 1e-7, "settle_us": 30.0, "startup_us": 80.0, "startup_case": "c3",
               "startup_c3_us": 80.0, "startup_c4u_us": 60.0, "tracking_error_mv": 30.0, "sigma_mv": 6.0}
    monkeypatch.setattr(check.predict, "predict", lambda values, spec, corner, tracking, **options: figures)
    predicted, failure = check.predict_case(make_case())
    assert not failure and predicted["startup_us"] == 80.0
    assert (predicted["startup_c3_us"], predicted["startup_c4u_us"]) == (80.0, 60.0)
    assert "startup_case" not in predicted


# ---- case files -------------------------------------------------------------

def test_case_file_is_read(tmp_path):
    path = tmp_path / "nominal.toml"
    path.write_text(CASE_TEXT)
    case = check.read_case(path, LIMITS)
    assert (case.name, case.corner.name, case.seed) == ("nominal", "tt", 3)
    assert case.bias == pytest.approx(20e-9) and case.load == pytest.approx(200e-15)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot", "sf", "fs"])
def test_case_takes_every_corner_of_the_limits_file(tmp_path, corner):
    path = tmp_path / "nominal.toml"
    path.write_text(CASE_TEXT.replace('corner = "tt"', f'corner = "{corner}"'))
    case = check.read_case(path, LIMITS)
    assert case.corner == corners.read(LIMITS)[corner]
    assert case.vdd == pytest.approx(case.corner.vdd)


def test_case_corner_comes_from_the_given_limits_file(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.1\ntemp = 27\n')
    path = tmp_path / "nominal.toml"
    path.write_text(CASE_TEXT)
    assert check.read_case(path, limits).vdd == pytest.approx(3.1)
    path.write_text(CASE_TEXT.replace('corner = "tt"', 'corner = "fs"'))
    with pytest.raises(check.CheckError, match="'fs' is not one of tt"):
        check.read_case(path, limits)


def test_case_with_its_own_corner(tmp_path):
    path = tmp_path / "cold_low.toml"
    path.write_text(CASE_TEXT.replace('corner = "tt"', 'process = "ss"\nvdd = 3.0\ntemp = -40\nres = "high"')
                    .replace("vdd_v        = 3.3", "vdd_v        = 3.0"))
    case = check.read_case(path, LIMITS)
    assert case.corner == corners.Corner("cold_low", "ss", 3.0, -40.0, "high", None)
    assert case.vdd == pytest.approx(3.0 * 3.0 / 3.3)
    assert ".lib models.lib ss_mm" in check.mismatch_circuit(case, "models.lib", 2)


@pytest.mark.parametrize("change, message", [
    ('corner = "tt"\nprocess = "ss"', "gives a corner and process"),
    ('process = "ss"\nvdd = 3.0', "no temp"),
    ('process = "nokit"\nvdd = 3.0\ntemp = 27', "process 'nokit'"),
    ('process = "ss"\nvdd = 3.0\ntemp = 100', "outside the tables"),
    ('process = "ss"\nvdd = "high"\ntemp = 27', "vdd is not a number"),
])
def test_bad_own_corner_fails(tmp_path, change, message):
    path = tmp_path / "own.toml"
    path.write_text(CASE_TEXT.replace('corner = "tt"', change))
    with pytest.raises(check.CheckError, match=message):
        check.read_case(path, LIMITS)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(check.CheckError, match="not found"):
        check.read_case(tmp_path / "absent.toml")


@pytest.mark.parametrize("text", [
    "[case\ncorner = 'tt'\n",
    CASE_TEXT.replace('corner = "tt"', 'corner = "nokit"'),
    CASE_TEXT.replace("[case]", "[other]"),
    CASE_TEXT.replace("ibias_na     = 20", "ibias_na     = 'twenty'"),
    CASE_TEXT.replace("load_ff      = 200", "load_ff      = -200"),
    CASE_TEXT.replace("seed   = 3", "seed   = 0"),
])
def test_garbled_case_file_fails(tmp_path, text):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(check.CheckError):
        check.read_case(path)


def test_command_fails_on_missing_and_garbled_cases(tmp_path, capsys):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[case\n")
    assert cli.main(["check", str(tmp_path / "absent.toml"), str(garbled), "--raw", str(RAW),
                     "--work", str(tmp_path / "runs")]) == 1
    out = capsys.readouterr().out
    assert "FAILED" in out and "absent" in out and "garbled" in out


def test_no_empty_run_folder_is_left(tmp_path, monkeypatch, capsys):
    temporary = tmp_path / "temporary"
    temporary.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(temporary))
    raw = tmp_path / "median3.spice"
    raw.write_text("* median3\n")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[case\n")
    report = tmp_path / "report" / "check.md"
    assert cli.main(["check", str(garbled), "--raw", str(raw), "--report", str(report)]) == 1
    out = capsys.readouterr().out
    assert f"runs in {temporary}" in out and "nothing was simulated" in out
    assert not any(temporary.iterdir())
    text = report.read_text()
    assert "failed:cases:garbled:gm_in" in text and text.rstrip().endswith("FAIL")


def test_given_run_folder_is_kept(tmp_path, capsys):
    raw = tmp_path / "median3.spice"
    raw.write_text("* median3\n")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[case\n")
    runs = tmp_path / "runs"
    runs.mkdir()
    assert cli.main(["check", str(garbled), "--raw", str(raw), "--work", str(runs)]) == 1
    assert runs.is_dir() and "nothing was simulated" not in capsys.readouterr().out


def test_missing_limits_file_fails(tmp_path, capsys):
    raw = tmp_path / "median3.spice"
    raw.write_text("* median3\n")
    assert cli.main(["check", str(CASES / "tt_20na_200ff.toml"), "--raw", str(raw),
                     "--limits", str(tmp_path / "absent.toml")]) == 1
    assert "limits file not found" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    case = make_case()
    with pytest.raises(check.CheckError, match="netlist not found"):
        check.simulate([case], tmp_path / "median3.spice", tmp_path, 1, "models.lib")
    assert cli.main(["check", str(CASES / "tt_20na_200ff.toml"), "--raw", str(tmp_path / "median3.spice")]) == 1
    assert "netlist not found" in capsys.readouterr().err


def test_cases_cover_the_corners_and_ranges():
    cases = [check.read_case(path, LIMITS) for path in sorted(CASES.glob("*.toml"))]
    assert len(cases) >= 17
    assert set(corners.read(LIMITS)) <= {case.corner.name for case in cases}
    assert any(case.corner.name == case.name for case in cases)
    assert min(case.bias for case in cases) == pytest.approx(10e-9)
    assert max(case.bias for case in cases) == pytest.approx(40e-9)
    assert min(case.load for case in cases) == pytest.approx(100e-15)
    assert max(case.load for case in cases) == pytest.approx(1000e-15)
    points = {(round(case.bias * 1e9), round(case.load * 1e15)) for case in cases}
    assert {(10, 1000), (40, 100)} <= points
    assert len({case.seed for case in cases}) == len(cases)


# ---- decks ------------------------------------------------------------------

def test_mismatch_deck_seeds_before_reading():
    case = make_case("ss_cold", seed=7)
    lines = check.mismatch_deck(case, 40).splitlines()
    assert lines.index("setseed 7") < lines.index("source circuit.cir")
    circuit = check.mismatch_circuit(case, "models.lib", 40)
    assert ".lib models.lib ss_mm" in circuit and ".temp -40" in circuit
    assert circuit.count("VDD 0 median3") == 40 and " m=" not in circuit


# ---- against a hand calculation ---------------------------------------------

@pytest.fixture(scope="module")
def hand_point(tmp_path_factory):
    if not RAW.is_file():
        pytest.fail(f"{RAW} is missing; run 'make netlists' first")
    case = check.read_case(CASES / "tt_20na_200ff.toml")
    case.values = params.read(HAND)
    folder = tmp_path_factory.mktemp("hand")
    (folder / "median3.spice").write_text(netlist.numeric(RAW.read_text(), case.values, str(RAW)))
    return case, check.run_step(case, folder, str(kit.kit().model_library))


def test_gm_in_matches_weak_inversion_law(hand_point):
    # The tail mirrors IBIAS by w_ptail/w_nbias and both sides share it at
    # balance. The input sources sit near 1.1 V, so n is taken at VSB = 1 V,
    # and at the 20 um grid width next to the 25 um to 30 um input devices.
    case, measured = hand_point
    values = case.values
    half_tail = 0.5 * case.bias * values["w_ptail"] / values["w_nbias"]
    n = fit.slope_factor(fit.read(FIT_FILE), "nfet_g5v0d10v5", "tt", 27.0, values["l_in"], 1.0, 20.0)
    hand = half_tail / (n * fit.thermal_voltage(27.0))
    assert measured["gm_in"] == pytest.approx(hand, rel=0.10)


def test_steering_gm_matches_weak_inversion_law(hand_point):
    # One steering device carries half of its tail at balance, with its
    # source near 1.9 V.
    case, measured = hand_point
    values = case.values
    half_tail = 0.5 * case.bias * values["w_stail"] / values["w_nbias"]
    n = fit.slope_factor(fit.read(FIT_FILE), "nfet_g5v0d10v5", "tt", 27.0, values["l_steer"], 2.0,
                         values["w_steer"])
    hand = half_tail / (n * fit.thermal_voltage(27.0))
    assert measured["gm_steer"] == pytest.approx(hand, rel=0.15)


# ---- sizing -----------------------------------------------------------------

def test_shared_specification_is_sized_once(tmp_path, monkeypatch):
    calls = tmp_path / "calls"
    calls.mkdir()

    def size(spec, **options):
        (calls / f"{len(list(calls.iterdir()))}").write_text(spec.source)
        return SimpleNamespace(values=params.read(HAND))

    monkeypatch.setattr(check.sizer, "size", size)
    monkeypatch.setattr(check.sizer, "size_comparator", lambda spec, values, **options: SimpleNamespace(
        values=params.read(ROOT / "design" / "params" / "defect_cmp.spice")))
    monkeypatch.setattr(check.comparator, "predict_comparator",
                        lambda *arguments, **options: {"delay_us": 20.0, "offset_sigma_mv": 5.0})
    monkeypatch.setattr(check.predict, "predict", lambda values, spec, corner, tracking, **options: {
        "gm_in": 1e-7, "gm_steer": 1e-7, "settle_us": 30.0, "startup_us": 300.0, "tracking_error_mv": 30.0,
        "sigma_mv": 6.0})
    paths = []
    for corner in ("tt", "ss_cold"):
        paths.append(tmp_path / f"{corner}.toml")
        paths[-1].write_text(CASE_TEXT.replace('corner = "tt"', f'corner = "{corner}"') + LIMITS_TEXT)
    cases, failed = check.size_cases(paths, 2, LIMITS)
    assert not failed and len(cases) == 2
    assert len(list(calls.iterdir())) == 1
    assert cases[1].predicted["gm_in"] == pytest.approx(100.0)


def test_sizer_failure_is_a_failed_row(tmp_path, monkeypatch):
    def size(spec, **options):
        raise check.sizer.SizeError("no candidate design could be evaluated")

    monkeypatch.setattr(check.sizer, "size", size)
    path = tmp_path / "nominal.toml"
    path.write_text(CASE_TEXT + LIMITS_TEXT)
    cases, failed = check.size_cases([path], 1, LIMITS)
    assert not cases and len(failed) == len(check.QUANTITIES)
    assert all("no candidate" in row.failure for row in failed)


def test_comparator_gates_load_nbias_in_the_prediction(monkeypatch):
    seen = {}
    figures = {"gm_in": 1e-7, "gm_steer": 1e-7, "settle_us": 30.0, "startup_us": 80.0, "tracking_error_mv": 30.0,
               "sigma_mv": 6.0}

    def predict(values, spec, corner, tracking, **options):
        seen.update(options)
        return figures

    monkeypatch.setattr(check.predict, "predict", predict)
    monkeypatch.setattr(check.comparator, "predict_comparator",
                        lambda *arguments, **options: {"delay_us": 20.0, "offset_sigma_mv": 5.0})
    sizes = {"w_ctail": 5.65, "l_ctail": 2.0, "w_cgload": 1.5, "w_ctimer": 1.0, "l_ctimer": 3.0}
    predicted, failure = check.predict_case(make_case(values={"w_nbias": 10.0, "l_tail": 4.0}, comparator=sizes))
    assert not failure, failure
    assert seen["nbias_loads"] == ((5.65, 2.0, 2), (1.5, 2.0, 2), (1.0, 3.0, 1))
    predicted, failure = check.predict_case(make_case())
    assert not failure and seen["nbias_loads"] == ()


def test_ci_list_names_cases_that_cover_the_corners():
    folder = ROOT / "tests" / "cases"
    names = [line.strip() for line in (folder / "ci.list").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert len(names) == len(set(names)) >= 10
    cases = [check.read_case(folder / name) for name in names]
    where = [case.corner.name for case in cases]
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert where.count(corner) >= 3, corner
    assert min(case.bias for case in cases) <= 10e-9 and max(case.bias for case in cases) >= 40e-9
    assert min(case.load for case in cases) <= 100e-15 and max(case.load for case in cases) >= 500e-15
