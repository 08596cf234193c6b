# -----------------------------------------------------------------------------
# test_corners.py  corners read from the prefilter limits file
# -----------------------------------------------------------------------------
from pathlib import Path

import pytest

from nevsize import corners, predict, sizer

ROOT   = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "prefilter.limits.toml"

TWO_CORNERS = """\
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "high"
cap = "high"
"""


def limits_file(tmp_path, text: str) -> Path:
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# ---- limits file ------------------------------------------------------------

def test_limits_file_holds_five_corners():
    found = corners.read(LIMITS)
    assert list(found) == ["tt", "ss_cold", "ff_hot", "sf", "fs"]
    assert found["ss_cold"] == corners.Corner("ss_cold", "ss", 3.0, -40.0, "high", "high")
    assert (found["ff_hot"].res, found["ff_hot"].cap) == ("low", "low")
    assert (found["sf"].process, found["sf"].vdd, found["sf"].temp, found["sf"].res) == ("sf", 3.3, 27.0, None)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="not found"):
        corners.read(tmp_path / "absent.toml")


def test_garbled_limits_file_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="garbled"):
        corners.read(limits_file(tmp_path, TWO_CORNERS.replace("vdd = 3.0", "vdd = 3.0 3")))


@pytest.mark.parametrize("key", ["process", "vdd", "temp"])
def test_corner_without_a_key_fails(tmp_path, key):
    text = "\n".join(line for line in TWO_CORNERS.splitlines() if line != {
        "process": 'process = "ss"', "vdd": "vdd = 3.0", "temp": "temp = -40"}[key])
    with pytest.raises(corners.CornerError, match=f"'ss_cold' has no {key}"):
        corners.read(limits_file(tmp_path, text))


def test_unknown_process_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="process 'nokit'"):
        corners.read(limits_file(tmp_path, TWO_CORNERS.replace('process = "ss"', 'process = "nokit"')))


def test_corner_named_twice_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="'tt' is named twice"):
        corners.read(limits_file(tmp_path, TWO_CORNERS.replace('name = "ss_cold"', 'name = "tt"')))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("vdd = 3.0", 'vdd = "3.0"'), "vdd is not a number"),
    (lambda text: text.replace("vdd = 3.0", "vdd = 0"), "vdd must be positive"),
    (lambda text: text.replace('res = "high"', 'resistor = "high"'), "unknown key resistor"),
    (lambda text: text.replace('cap = "high"', "cap = 2"), "cap must be one of typical, high, low"),
    (lambda text: text.replace('cap = "high"', 'cap = "nominal"'), "cap must be one of"),
    (lambda text: "kind = 'analog'\n", r"no \[\[corner\]\]"),
])
def test_bad_corner_fails(tmp_path, change, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.read(limits_file(tmp_path, change(TWO_CORNERS)))


@pytest.mark.parametrize("temp, accepted", [(-40.0, True), (-40.5, False), (85.0, True), (85.5, False),
                                            (50.0, True)])
def test_temperature_inside_the_tables(temp, accepted):
    if accepted:
        assert corners.make("hot", "tt", 3.3, temp).temp == temp
    else:
        with pytest.raises(corners.CornerError, match="outside the tables"):
            corners.make("hot", "tt", 3.3, temp)


def test_edited_file_is_read_again(tmp_path):
    path = limits_file(tmp_path, TWO_CORNERS)
    assert corners.read(path)["ss_cold"].vdd == 3.0
    path.write_text(TWO_CORNERS.replace("vdd = 3.0", "vdd = 2.9"))
    assert corners.read(path)["ss_cold"].vdd == 2.9


def test_supply_scales_with_the_specification():
    cold = corners.read(LIMITS)["ss_cold"]
    assert corners.supply(cold, 3.3) == pytest.approx(3.0)
    assert corners.supply(cold, 3.0) == pytest.approx(3.0 * 3.0 / 3.3)


# ---- users ------------------------------------------------------------------

def test_predictor_reads_the_limits_file(tmp_path):
    path = limits_file(tmp_path, TWO_CORNERS.replace("vdd = 3.0", "vdd = 2.9"))
    assert predict.corner("ss_cold", path).vdd == 2.9
    assert predict.corner("fs", LIMITS).process == "fs"
    with pytest.raises(predict.PredictError, match="unknown corner 'fs'"):
        predict.corner("fs", path)


def test_predictor_takes_a_corner_whole():
    own = corners.make("own", "ss", 3.0, -40.0)
    assert predict.corner(own) is own


def test_sizer_needs_the_corners_its_conditions_name(tmp_path):
    assert list(sizer.corner_set(LIMITS)) == ["tt", "ss_cold", "ff_hot", "sf", "fs"]
    path = limits_file(tmp_path, TWO_CORNERS.replace('name = "ss_cold"', 'name = "cold"'))
    with pytest.raises(sizer.SizeError, match="no corner ss_cold"):
        sizer.corner_set(path)
