# -----------------------------------------------------------------------------
# test_sizer.py  specification reader and sizer of median3
# -----------------------------------------------------------------------------
import re
from dataclasses import replace
from pathlib import Path

import pytest

from nevsize import cli, params, predict, sizer

ROOT = Path(__file__).parents[1]
DEFAULT = (ROOT / "spec" / "default.toml").read_text()
LIMITS = ROOT / "signoff" / "prefilter.limits.toml"


@pytest.fixture(scope="module")
def source():
    return predict.data(str(ROOT / "tables"))


@pytest.fixture(scope="module")
def spec():
    return sizer.read_spec(ROOT / "spec" / "default.toml")


# ---- specification ----------------------------------------------------------

def test_default_spec_reads(spec):
    assert spec.ibias_na == 20 and spec.load_ff == 200 and spec.supply_na == 250
    assert spec.startup_us == 100


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ibias_na     = 20\n", ""), "key spec.ibias_na missing"),
    (lambda text: text.replace("static_sigma_mv   = 25", "static_sigma_mv   = \"25\""),
     "key limits.static_sigma_mv is not a number"),
    (lambda text: text.replace("load_ff      = 200", "load_ff      = -200"), "key spec.load_ff must be positive"),
    (lambda text: text.replace("[limits]", "[limit]"), "unknown section"),
    (lambda text: text + "speed = 3\n", "unknown key limits.speed"),
    (lambda text: text.replace("vdd_v        = 3.3", "vdd_v        = 3.3 3"), "garbled"),
    (lambda text: text.replace("input_high_v = 2.5", "input_high_v = 3.5"), "key spec.input_high_v"),
])
def test_bad_spec_fails_naming_the_key(change, message):
    with pytest.raises(sizer.SizeError, match=message):
        sizer.parse_spec(change(DEFAULT), "bad.toml")


def test_refused_spec_writes_nothing(tmp_path, capsys):
    bad = tmp_path / "bad.toml"
    bad.write_text(re.sub(r"^comparator_na.*\n", "", DEFAULT, flags=re.M))
    output, report = tmp_path / "median3.spice", tmp_path / "report.md"
    status = cli.main(["size", str(bad), "-o", str(output), "--report", str(report)])
    assert status == 1
    assert "limits.comparator_na missing" in capsys.readouterr().err
    assert not output.exists() and not report.exists() and not output.with_suffix(".tcl").exists()


def test_missing_spec_fails(tmp_path):
    with pytest.raises(sizer.SizeError, match="not found"):
        sizer.read_spec(tmp_path / "absent.toml")


# ---- kit limits and conditions ----------------------------------------------

def test_device_just_past_kit_range():
    values = dict(sizer.FIXED, l_mirror=20.2)
    sizer.check_kit(values)
    with pytest.raises(sizer.SizeError, match="l_mirror = 20.25"):
        sizer.check_kit(dict(values, l_mirror=20.25))
    with pytest.raises(sizer.SizeError, match="w_comp = 30.5"):
        sizer.check_kit(dict(values, w_comp=30.5))


def test_condition_margins():
    assert sizer.Condition("a", 9.0, 10.0, "mV").met
    assert not sizer.Condition("a", 10.5, 10.0, "mV").met
    assert sizer.Condition("b", 1.1, 1.0, "", "min").margin == pytest.approx(0.1)
    assert not sizer.Condition("b", 0.9, 1.0, "", "min").met


@pytest.mark.parametrize("currents", [(100e-9, 150e-9, 120e-9, 110e-9, 130e-9),
                                      (150e-9, 100e-9, 120e-9, 110e-9, 130e-9),
                                      (100e-9, 110e-9, 120e-9, 130e-9, 150e-9),
                                      (100e-9, 110e-9, 120e-9, 150e-9, 130e-9)])
def test_worst_corner_taken_in_both_orders(monkeypatch, spec, source, currents):
    real = predict.operating_point
    where = sizer.corner_set(LIMITS)
    supply = dict(zip(where, currents))

    def faked(values, ibias, load, corner_name="tt", vdd=None, source=None, level=1.65, boost=True):
        op = real(values, ibias, load, corner_name, vdd, source, level, boost)
        op.currents["supply"] = supply[op.corner.name]
        return op

    monkeypatch.setattr(predict, "operating_point", faked)
    values = sizer.candidate(spec, source, 9e-9, 3.0, 30.0, 2.0, 25.0)
    conditions = sizer.evaluate(values, spec, source, where=where)
    assert conditions[0].value == pytest.approx(150.0)


def test_every_corner_of_the_limits_file_is_evaluated(monkeypatch, spec, source):
    real = predict.operating_point
    seen = []

    def faked(values, ibias, load, corner_name="tt", vdd=None, source=None, level=1.65, boost=True):
        op = real(values, ibias, load, corner_name, vdd, source, level, boost)
        seen.append((op.corner.name, op.vdd))
        return op

    monkeypatch.setattr(predict, "operating_point", faked)
    values = sizer.candidate(spec, source, 9e-9, 3.0, 30.0, 2.0, 25.0)
    sizer.evaluate(values, spec, source, where=sizer.corner_set(LIMITS))
    assert {name for name, _ in seen} == {"tt", "ss_cold", "ff_hot", "sf", "fs"}
    assert ("ff_hot", pytest.approx(3.6)) in seen


def test_candidate_near_hand_point(spec, source):
    values = sizer.candidate(spec, source, 9e-9, 3.0, 30.0, 2.0, 25.0, 1.2)
    assert values["w_stail"] == pytest.approx(4.5, abs=0.1)
    assert 5.0 <= values["w_ptail"] <= 7.0
    assert 1.8 <= values["w_pbleed"] <= 2.6
    assert list(values) == list(sizer.ORDER)


def test_input_pair_widens_for_headroom(spec, source):
    narrow = sizer.candidate(spec, source, 9e-9, 3.0, 30.0, 2.0, 5.0, 1.2)
    cold = sizer.corner_set()["ss_cold"]
    needed = 4 * sizer.fit.thermal_voltage(-40.0) + sizer.HEADROOM_EXTRA
    assert sizer.headroom(narrow, spec, source, cold) >= needed
    tighter = sizer.candidate(spec, source, 9e-9, 3.0, 30.0, 2.0, 5.0, 2.5)
    assert tighter["w_in"] >= narrow["w_in"] and tighter["w_ptail"] > narrow["w_ptail"]


def test_slew_estimate_by_hand(spec, source):
    # The up assist gets 7/8 of what supply_na leaves, three cells and the
    # assist carry OUT from 0 V to 0.8 V, one cell against two and the
    # assist from 0.8 V to 2.4 V
    values = sizer.candidate(spec, source, 9e-9, 3.0, 30.0, 2.0, 25.0, 1.2)
    op = sizer.predict.operating_point(values, 20e-9, 200e-15, "tt", None, source, boost=False)
    currents = op.currents
    assist = 7 / 8 * (250e-9 - currents["supply"] - currents["starve"] - 9 * currents["sense"])
    assert 20e-9 < assist < 120e-9
    steer = currents["steer"]
    hand = op.capacitances["output"] * (0.8 / (3 * steer + assist) + 1.6 / (steer + assist))
    assert sizer.slew_estimate(op, spec) == pytest.approx(hand, rel=1e-9)
    # with nothing left for the assist, the cells slew alone
    alone = op.capacitances["output"] * (0.8 / (3 * steer) + 1.6 / steer)
    assert sizer.slew_estimate(op, replace(spec, supply_na=150.0)) == pytest.approx(alone, rel=1e-3)


@pytest.fixture(scope="module")
def committed():
    return params.read(ROOT / "design" / "params" / "median3.spice")


def fake_startup(loop, op, cases=tuple(predict.STARTUP_CASES)):
    # a boost supply that grows by 8 nA per um of feed, the same at every corner
    return {"boost_supply": 200e-9 + 8e-9 * op.currents["feed"] / op.currents["feed_unit"]}


@pytest.mark.parametrize("width, scale, expected", [(2.0, 1.0, 2.0), (2.0, 0.9999, 1.95), (2.05, 1.0001, 2.05)])
def test_feed_width_just_past_the_supply_limit(monkeypatch, spec, source, committed, width, scale, expected):
    real = predict.operating_point

    def faked(values, *arguments, **options):
        op = real(values, *arguments, **options)
        op.currents["feed_unit"] = op.currents["feed"] / values["w_feed"]
        return op

    monkeypatch.setattr(predict, "operating_point", faked)
    monkeypatch.setattr(predict, "startup", fake_startup)
    limit = (200e-9 + 8e-9 * width) * 1e9 * scale
    where = sizer.corner_set(LIMITS)
    assert sizer.feed_width(committed, replace(spec, supply_na=limit), source, where) == pytest.approx(expected)


def test_narrowest_feed_when_the_supply_is_missed(monkeypatch, spec, source, committed):
    monkeypatch.setattr(predict, "startup", lambda loop, op, cases=(): {"boost_supply": 300e-9})
    where = sizer.corner_set(LIMITS)
    assert sizer.feed_width(committed, spec, source, where) == pytest.approx(0.45)


def test_boost_supply_condition_just_past_its_limit(spec):
    assert sizer.Condition("start-up boost supply", 250.0, spec.supply_na, "nA").met
    assert not sizer.Condition("start-up boost supply", 250.1, spec.supply_na, "nA").met


def test_startup_conditions_at_every_corner(spec, source, committed):
    conditions = sizer.evaluate(committed, spec, source, dynamic=True)
    started = {condition.name.split(", ")[-1]: condition for condition in conditions
               if condition.name.startswith("start-up, ")}
    assert set(started) == set(sizer.corner_set())
    assert all(condition.limit == spec.startup_us for condition in started.values())
    supply = next(condition for condition in conditions if condition.name.startswith("start-up boost supply"))
    assert supply.limit == spec.supply_na and 200 < supply.value < 300


def test_headroom_shrinks_with_tail_current(spec, source):
    values = sizer.candidate(spec, source, 9e-9, 3.0, 30.0, 2.0, 25.0)
    more = dict(values, w_ptail=2 * values["w_ptail"], w_pbleed=2 * values["w_pbleed"])
    assert sizer.headroom(more, spec, source) < sizer.headroom(values, spec, source)


# ---- a reduced sizing run ---------------------------------------------------

def test_size_writes_parameters_and_report(monkeypatch, tmp_path, spec):
    monkeypatch.setattr(sizer, "STEER_NA", (9.0,))
    monkeypatch.setattr(sizer, "GAINS", (3.0,))
    monkeypatch.setattr(sizer, "MIM_SIDES", (30.0,))
    monkeypatch.setattr(sizer, "MIRROR_WIDTHS", (2.0,))
    result = sizer.size(spec, str(ROOT / "tables"))
    written = sizer.write(result, tmp_path / "median3.spice", tmp_path / "report.md", "nevsize size")

    # the Tcl copy is written by 'nevsize params' alone
    assert written == [tmp_path / "median3.spice", tmp_path / "report.md"]
    assert not (tmp_path / "median3.tcl").exists()
    text = written[0].read_text()
    assert "Written by 'nevsize size' from" in text.splitlines()[3]
    assert params.read(written[0]) == pytest.approx(result.values)
    report = written[1].read_text()
    assert "## Binding conditions" in report
    assert "| start-up, ss_cold |" in report and "| start-up boost supply" in report
    assert 0.42 <= result.values["w_feed"] <= sizer.FEED_WIDEST
    assert result.figures["tt"]["boost_supply_na"] <= spec.supply_na + 1e-9


def test_spice_writer_round_trips():
    values = {"w_in": 25.0, "l_in": 0.5, "w_comp": 30.0}
    text = params.spice(values, "x.spice", "sizes", ["a note"], (("pair", ("w_in", "l_in")),))
    assert params.parse(text) == values
    assert text.splitlines()[1] == "* x.spice  sizes"


def test_step_screen_just_inside_and_past_the_limit(spec, source):
    values = params.read(ROOT / "design" / "params" / "median3.spice")
    where = sizer.corner_set()
    worst = 0.0
    for corner in where.values():
        op = predict.operating_point(values, spec.ibias_na * 1e-9, spec.load_ff * 1e-15, corner,
                                     sizer.corners.supply(corner, spec.vdd_v), source)
        worst = max(worst, predict.step_overshoot(predict.Loop(op)))
    assert sizer.steady(values, replace(spec, overshoot_pct=worst * 1.001), source, where)
    assert not sizer.steady(values, replace(spec, overshoot_pct=worst * 0.999), source, where)


def test_handover_is_held_at_every_corner(spec, source, committed):
    conditions = sizer.evaluate(committed, spec, source, dynamic=True)
    held = {condition.name.split(", ")[-1]: condition for condition in conditions
            if condition.name.startswith("tracking error at a hand-over")}
    assert set(held) == set(sizer.corner_set())
    assert all(condition.limit == pytest.approx(0.8 * spec.tracking_error_mv) for condition in held.values())
    assert all(condition.kind == "max" for condition in held.values())
