# -----------------------------------------------------------------------------
# test_size_command.py  exit status and outputs of nevsize size
# -----------------------------------------------------------------------------
from pathlib import Path

import pytest

from nevsize import cli, comparator, params, sizer

ROOT = Path(__file__).parents[1]
DEFAULT = ROOT / "spec" / "default.toml"
SIZES = ROOT / "design" / "params" / "median3.spice"
COMPARATOR_SIZES = ROOT / "design" / "params" / "defect_cmp.spice"


def run_size(monkeypatch, tmp_path, conditions, comparator_conditions=()):
    """nevsize size on results of both blocks made up of the given conditions."""
    spec = sizer.read_spec(DEFAULT)
    result = sizer.Result(params.read(SIZES), conditions, {"tt": {"static_error_mv": 1.0}}, spec, 1)
    sized = comparator.Sized(params.read(COMPARATOR_SIZES), list(comparator_conditions), {"tt": {"delay_us": 1.0}}, 1)
    monkeypatch.setattr(sizer, "size", lambda *arguments, **options: result)
    monkeypatch.setattr(sizer, "size_comparator", lambda *arguments, **options: sized)
    output, report = tmp_path / "median3.spice", tmp_path / "report.md"
    status = cli.main(["size", str(DEFAULT), "-o", str(output), "--report", str(report)])
    assert output.is_file() and report.is_file()
    return status


MET          = sizer.Condition("static error, tt", 10.0, 10.0, "mV")
PAST         = sizer.Condition("static error, tt", 10.01, 10.0, "mV")
HEADROOM_MET = sizer.Condition("tail headroom at the low input, ss_cold", 200.0, 200.0, "mV", "min")
HEADROOM_LOW = sizer.Condition("tail headroom at the low input, ss_cold", 199.9, 200.0, "mV", "min")
TIE_MISSED   = sizer.Condition("tie error (stretch), tt", 17.7, 10.0, "mV")


# ---- exit status ------------------------------------------------------------

@pytest.mark.parametrize("conditions, expected", [
    ([MET, HEADROOM_MET], 0),
    ([PAST, HEADROOM_MET], cli.NOT_MET),
    ([MET, HEADROOM_LOW], cli.NOT_MET),
    ([TIE_MISSED, MET], 0),
    ([TIE_MISSED, PAST], cli.NOT_MET),
    ([PAST, TIE_MISSED], cli.NOT_MET),
])
def test_status_on_missed_limits(monkeypatch, tmp_path, capsys, conditions, expected):
    assert run_size(monkeypatch, tmp_path, conditions) == expected
    printed = capsys.readouterr().out
    for condition in conditions:
        assert (f"not met: {condition.name}" in printed) == (not condition.met)


BLANKING_SHORT = sizer.Condition("comparator blanking over first-stage settling, least corner", 2.19, 2.2, "",
                                  "min")
DELAY_MISSED   = sizer.Condition("comparator delay at the overdrive (stretch), worst corner", 36.0, 20.0, "us")


@pytest.mark.parametrize("comparator_conditions, expected", [
    ([DELAY_MISSED], 0),
    ([BLANKING_SHORT], cli.NOT_MET),
    ([DELAY_MISSED, BLANKING_SHORT], cli.NOT_MET),
])
def test_status_follows_the_comparator_binding_conditions(monkeypatch, tmp_path, comparator_conditions, expected):
    assert run_size(monkeypatch, tmp_path, [MET, HEADROOM_MET], comparator_conditions) == expected


def test_sizing_that_misses_startup_exits_three(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizer, "STEER_NA", (9.0,))
    monkeypatch.setattr(sizer, "GAINS", (3.0,))
    monkeypatch.setattr(sizer, "MIM_SIDES", (30.0,))
    monkeypatch.setattr(sizer, "MIRROR_WIDTHS", (2.0,))
    monkeypatch.setattr(sizer, "DYNAMIC_CHECKS", 1)
    sized = comparator.Sized(params.read(COMPARATOR_SIZES), [], {"tt": {"delay_us": 1.0}}, 1)
    monkeypatch.setattr(sizer, "size_comparator", lambda *arguments, **options: sized)
    text = DEFAULT.read_text()
    assert "startup_us        = 100\n" in text
    tight = tmp_path / "tight.toml"
    tight.write_text(text.replace("startup_us        = 100\n", "startup_us        = 1\n"))
    output, report = tmp_path / "median3.spice", tmp_path / "report.md"
    status = cli.main(["size", str(tight), "--tables", str(ROOT / "tables"),
                       "-o", str(output), "--report", str(report)])
    assert status == 3
    assert "not met: start-up, tt" in capsys.readouterr().out
    assert output.is_file() and report.is_file() and not output.with_suffix(".tcl").exists()


def test_help_names_the_status(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["size", "--help"])
    assert stop.value.code == 0
    assert "Exit status 3" in " ".join(capsys.readouterr().out.split())


# ---- Tcl copy ---------------------------------------------------------------

def test_params_command_rebuilds_the_committed_tcl(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "median3.tcl"
    assert cli.main(["params", "design/params/median3.spice", "-o", str(output)]) == 0
    assert output.read_text() == (ROOT / "design" / "params" / "median3.tcl").read_text()



def test_comparator_file_goes_beside_the_median3_file(tmp_path, monkeypatch):
    written = {}

    def write(result, output, report, command, sized, comparator_output):
        written["comparator"] = Path(comparator_output)
        return []

    nothing = sizer.Result({}, [], {}, None, 0)
    monkeypatch.setattr(sizer, "size", lambda *arguments, **options: nothing)
    monkeypatch.setattr(sizer, "size_comparator", lambda *arguments, **options: nothing)
    monkeypatch.setattr(sizer, "write", write)
    output = tmp_path / "params" / "median3.spice"
    assert cli.main(["size", str(DEFAULT), "-o", str(output), "--report", str(tmp_path / "report.md")]) == 0
    assert written["comparator"] == tmp_path / "params" / "defect_cmp.spice"
