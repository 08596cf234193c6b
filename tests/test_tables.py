# -----------------------------------------------------------------------------
# test_tables.py  gm/ID tables against ngspice and their look-up
# -----------------------------------------------------------------------------
import io
from pathlib import Path

import numpy as np
import pytest

from nevsize import cli, kit, spice, tables

ROOT = Path(__file__).parents[1]
COMMITTED = ROOT / "tables"
CHECKED = ("id", "gm", "gds", "cgg")


@pytest.fixture(scope="module")
def library():
    # A missing committed table fails here rather than skipping.
    for device in tables.DEVICES:
        for corner in kit.PROCESS_CORNERS:
            path = COMMITTED / f"{device}_{corner}.npz"
            assert path.is_file(), f"committed table missing: {path}"
    return tables.Tables(COMMITTED)


def index(table, name, value):
    return int(np.flatnonzero(np.isclose(table.axes[name], value))[0])


def stored(table, quantity, temp, length, width, vsb, vds, vgs):
    where = tuple(index(table, name, value) for name, value in
                  zip(tables.AXES, (temp, length, width, vsb, vds, vgs)))
    return float(table.quantities[quantity][where])


# ---- committed files --------------------------------------------------------

@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("corner", kit.PROCESS_CORNERS)
def test_committed_table_holds_the_full_grid(library, device, corner):
    table = library.table(device, corner)
    grid = tables.Grid()
    for name in tables.AXES:
        assert np.allclose(table.axes[name], getattr(grid, name))
    with np.load(table.path) as raw:
        for quantity in tables.QUANTITIES:
            assert raw[quantity].dtype == np.int32
            assert raw[quantity].shape == (3, 6, 17, 5, 5, 181)
    assert table.settings["model"] == f"sky130_fd_pr__{device}"
    assert table.settings["library"] == "libs.tech/combined/sky130.lib.spice"
    assert np.all(table.quantities["id"][..., -1] > table.quantities["id"][..., 0])


# ---- second simulation ------------------------------------------------------

OPERATING_POINT = """* operating point of one {model}
{header}
vg g 0 {vgs:g}
vb b 0 {vbs:g}
vd d 0 {vds:g}
x1 d g 0 b {model} l=2 w={width:g}

.control
op
wrdata op.dat {vectors}
.endc
.end
"""


def operating_point(device, width, tmp_path):
    sign = 1 if device.startswith("nfet") else -1
    model = f"sky130_fd_pr__{device}"
    vectors = " ".join(f"@m.x1.m{model}[{quantity}]" for quantity in CHECKED)
    deck = OPERATING_POINT.format(model=model, header=spice.header("tt", 27).rstrip(), width=width,
                                  vgs=sign * 0.6, vbs=-sign * 0.5, vds=sign * 1.0, vectors=vectors)
    spice.run(deck, tmp_path, name="op")
    return dict(zip(CHECKED, np.abs(spice.read_wrdata(tmp_path / "op.dat", len(CHECKED))[0, 1:])))


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("width", [0.42, 10])
def test_table_point_matches_operating_point(library, device, width, tmp_path):
    simulated = operating_point(device, width, tmp_path)
    table = library.table(device, "tt")
    for quantity, value in simulated.items():
        assert stored(table, quantity, 27, 2, width, 0.5, 1.0, 0.6) == pytest.approx(value, rel=0.02, abs=0), quantity


# gds bends more against 1/W inside a bin than the other quantities do
BETWEEN_WIDTHS = {"id": 0.02, "gm": 0.02, "gds": 0.08, "cgg": 0.02}
OFF_GRID = (0.46, 0.55, 0.68, 0.8, 0.92, 1.25, 1.75, 2.25, 2.5, 3.5, 4.5, 5.5, 6.5, 8.5, 12, 17, 30)

WIDTH_SWEEP = """* {model} at widths between the grid widths
{header}
vg g 0 0
vb b 0 {vbs:g}
vd d 0 {vds:g}
{devices}
.control
save {vectors}
dc vg {start:g} {stop:g} {step:g}
wrdata widths.dat {vectors}
.endc
.end
"""


@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("length", [0.5, 2, 20])
@pytest.mark.parametrize("vsb", [0.0, 1.0])
def test_widths_between_grid_values_match_ngspice(library, device, length, vsb, tmp_path):
    sign = 1 if device.startswith("nfet") else -1
    model = f"sky130_fd_pr__{device}"
    devices = "\n".join(f"x{k} d g 0 b {model} l={length:g} w={width:g}" for k, width in enumerate(OFF_GRID))
    vectors = " ".join(f"@m.x{k}.m{model}[{quantity}]" for k in range(len(OFF_GRID)) for quantity in CHECKED)
    deck = WIDTH_SWEEP.format(model=model, header=spice.header("tt", 27).rstrip(), vbs=-sign * vsb,
                              vds=sign * 1.0, devices=devices, vectors=vectors,
                              start=sign * 0.3, stop=sign * 1.5, step=sign * 0.02)
    spice.run(deck, tmp_path, name="widths")
    data = spice.read_wrdata(tmp_path / "widths.dat", len(OFF_GRID) * len(CHECKED))
    vgs = np.abs(data[:, 0])
    simulated = np.abs(data[:, 1:]).reshape(vgs.size, len(OFF_GRID), len(CHECKED))

    table = library.table(device, "tt")
    for k, width in enumerate(OFF_GRID):
        curve = table.curve(length, 1.0, vsb, 27, width=width)
        covered = simulated[:, k, 0] > tables.DENSITY_FLOOR * width / length
        for q, quantity in enumerate(CHECKED):
            looked_up = np.interp(vgs[covered], curve.vgs, curve[quantity])
            error = np.max(np.abs(looked_up / simulated[covered, k, q] - 1))
            assert error <= BETWEEN_WIDTHS[quantity], f"{quantity} at W = {width:g} um off by {error:.1%}"


# ---- look-up ----------------------------------------------------------------

def test_gm_id_at_grid_point_equals_arrays(library):
    table = library.table("nfet_g5v0d10v5", "tt")
    point = table.point(vgs=0.46, length=4, vds=0.5, vsb=1.0, temp=-40, width=3)
    gm = stored(table, "gm", -40, 4, 3, 1.0, 0.5, 0.46)
    drain = stored(table, "id", -40, 4, 3, 1.0, 0.5, 0.46)
    assert point["gm_id"] == pytest.approx(gm / drain, rel=1e-6)
    assert point["gds"] == pytest.approx(stored(table, "gds", -40, 4, 3, 1.0, 0.5, 0.46), rel=1e-5, abs=0)


@pytest.mark.parametrize("quantity", ["gm_id", "id", "gds", "cgg"])
def test_length_between_grid_values_lies_between_neighbours(library, quantity):
    table = library.table("pfet_g5v0d10v5", "ss")
    values = [table.point(vgs=0.7, length=length, vds=1.0, vsb=0.5, temp=85, width=10)[quantity]
              for length in (2, 3, 4)]
    assert min(values[0], values[2]) <= values[1] <= max(values[0], values[2])
    assert values[1] not in (values[0], values[2])


@pytest.mark.parametrize("quantity", ["gm_id", "id", "gds", "cgg"])
def test_width_between_grid_values_lies_between_neighbours(library, quantity):
    table = library.table("pfet_g5v0d10v5", "tt")
    values = [table.point(vgs=0.7, length=2, vds=1.0, vsb=0.0, temp=27, width=width)[quantity] / width
              for width in (3, 3.5, 4)]
    assert min(values[0], values[2]) <= values[1] <= max(values[0], values[2])
    assert values[1] not in (values[0], values[2])


def test_vgs_at_id_of_a_10_2_device(library):
    # ngspice gives 9.61 nA at VGS 0.55 V for this bias
    table = library.table("nfet_g5v0d10v5", "tt")
    vgs = table.vgs_at_id(10e-9, width=10, length=2, vds=1.0)
    assert 0.55 < vgs < 0.56
    assert table.point(vgs, 2, 1.0, width=10)["id"] == pytest.approx(10e-9, rel=1e-6, abs=0)


def test_narrow_pfet_is_not_a_scaled_wide_one(library):
    # the 0.42 um bin conducts several times its width share at the same VGS
    table = library.table("pfet_g5v0d10v5", "tt")
    narrow = table.point(0.7, 4, 1.0, width=0.42)["id"] / 0.42
    wide = table.point(0.7, 4, 1.0, width=10)["id"] / 10
    assert narrow > 3 * wide


def test_at_gm_id_round_trip(library):
    table = library.table("pfet_g5v0d10v5", "tt")
    result = table.at_gm_id(15.0, length=4, vds=0.5, vsb=0.0, temp=27, width=10)
    assert result["gm_id"] == pytest.approx(15.0, rel=1e-9)
    assert result["id_w"] == pytest.approx(result["id"] / 10)
    assert 0.0 < result["vgs"] < 3.3
    assert result["gds"] > 0 and result["cgg"] > 0


# ---- limits -----------------------------------------------------------------

@pytest.mark.parametrize("request_, message", [
    (dict(length=20.3), r"L = 20\.3 um is outside the length axis .*\(0\.5 \.\. 20 um\)"),
    (dict(vsb=2.05), r"VSB = 2\.05 V is outside the vsb axis .*\(0 \.\. 2 V\)"),
    (dict(temp=86), r"temp = 86 degC is outside the temp axis .*\(-40 \.\. 85 degC\)"),
    (dict(vds=1.7), r"VDS = 1\.7 V is outside the vds axis .*\(0\.1 \.\. 1\.65 V\)"),
    (dict(width=0.41), r"W = 0\.41 um is outside the width axis .*\(0\.42 \.\. 50 um\)"),
    (dict(width=50.5), r"W = 50\.5 um is outside the width axis .*\(0\.42 \.\. 50 um\)"),
])
def test_request_past_grid_names_axis_and_range(library, request_, message):
    table = library.table("nfet_g5v0d10v5", "tt")
    bias = dict(length=2, vds=1.0, vsb=0.0, temp=27, width=10) | request_
    with pytest.raises(tables.TableError, match=message):
        table.at_gm_id(12.0, **bias)
    with pytest.raises(tables.TableError, match=message):
        table.point(0.6, **bias)


def test_gm_id_above_the_device_maximum(library):
    table = library.table("nfet_g5v0d10v5", "tt")
    curve = table.curve(2, 1.0, width=10)
    highest = curve.gm_id[curve["id"] >= table.floor(2, 10)].max()
    table.at_gm_id(highest * 0.999, 2, 1.0, width=10)
    with pytest.raises(tables.TableError, match=r"gm/ID = .* is outside what .* reaches .*\(.* \.\. .* /V\)"):
        table.at_gm_id(highest * 1.01, 2, 1.0, width=10)


def test_current_past_the_table(library):
    table = library.table("nfet_g5v0d10v5", "tt")
    with pytest.raises(tables.TableError, match=r"ID = 1 A is outside the range"):
        table.vgs_at_id(1.0, 10, 2, 1.0)


# ---- broken inputs ----------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(tables.TableError, match=r"table not found: .*nfet_g5v0d10v5_tt\.npz"):
        tables.Tables(tmp_path).table("nfet_g5v0d10v5", "tt")


def single_array():
    buffer = io.BytesIO()
    np.save(buffer, np.zeros(3))
    return buffer.getvalue()


@pytest.mark.parametrize("contents", [
    lambda: b"PK\x03\x04 this is no archive",
    lambda: (COMMITTED / "nfet_g5v0d10v5_tt.npz").read_bytes()[:4000],
    single_array,
], ids=["garbage", "truncated", "npy"])
def test_file_that_is_not_an_npz(library, tmp_path, contents):
    (tmp_path / "nfet_g5v0d10v5_tt.npz").write_bytes(contents())
    with pytest.raises(tables.TableError, match=r"nfet_g5v0d10v5_tt\.npz: not a readable \.npz table"):
        tables.Tables(tmp_path).table("nfet_g5v0d10v5", "tt")


def copy_with(tmp_path, change):
    contents = dict(np.load(COMMITTED / "nfet_g5v0d10v5_tt.npz"))
    change(contents)
    np.savez_compressed(tmp_path / "nfet_g5v0d10v5_tt.npz", **contents)
    return tables.Tables(tmp_path)


def test_table_with_a_missing_key(library, tmp_path):
    broken = copy_with(tmp_path, lambda contents: contents.pop("gds"))
    with pytest.raises(tables.TableError, match=r"nfet_g5v0d10v5_tt\.npz: key gds missing"):
        broken.table("nfet_g5v0d10v5", "tt")


def test_table_with_a_wrong_shape(library, tmp_path):
    def truncate(contents):
        contents["gm"] = contents["gm"][..., :150]
    broken = copy_with(tmp_path, truncate)
    with pytest.raises(tables.TableError,
                       match=r"'gm' has shape \(3, 6, 17, 5, 5, 150\) where \(3, 6, 17, 5, 5, 181\)"):
        broken.table("nfet_g5v0d10v5", "tt")


def test_table_in_float32_is_refused(library, tmp_path):
    # a table written before the coding, or by hand, must not be read as coded integers
    def plain(contents):
        contents["id"] = contents["id"].astype(np.float32)
    broken = copy_with(tmp_path, plain)
    with pytest.raises(tables.TableError, match=r"'id' is float32, not int32"):
        broken.table("nfet_g5v0d10v5", "tt")


def test_table_with_another_coding_is_refused(library, tmp_path):
    broken = copy_with(tmp_path, lambda contents: contents.update(coding=np.array("float32")))
    with pytest.raises(tables.TableError, match=r"coded as 'float32'"):
        broken.table("nfet_g5v0d10v5", "tt")


# ---- coding -----------------------------------------------------------------

@pytest.mark.parametrize("quantity, values, tolerance", [
    ("id", np.array([[1e-15, 3.3e-12, 2e-9, 7.7e-6, 1e-4]]), 5.1e-4),
    ("cgd", np.array([[2e-16, 1e-15, 4e-15, 4e-15, 3e-14]]), 5.1e-4),
    ("vth", np.array([[0.9, 0.7, 0.62, 0.58, 0.55]]), 5.1e-6),
])
def test_coding_round_trip(quantity, values, tolerance):
    decoded = tables.decode(quantity, tables.encode(quantity, values)).astype(float)
    restored = np.exp(decoded) if quantity in tables.LOGARITHMIC else decoded
    error = np.abs(restored / values - 1) if quantity in tables.LOGARITHMIC else np.abs(restored - values)
    assert np.all(error <= tolerance)


def test_coding_keeps_a_one_step_change():
    values = np.array([[1e-9, 1e-9, 1e-9]])
    shifted = values * np.array([[1.0, 1.002, 1.0]])
    assert not np.array_equal(tables.encode("id", values), tables.encode("id", shifted))


def test_unknown_kit_for_look_up():
    with pytest.raises(tables.TableError, match="unknown kit 'nokit'"):
        tables.Tables(COMMITTED, kit_name="nokit")


def test_unknown_kit_for_generation(tmp_path, capsys):
    assert cli.main(["tables", "--kit", "nokit", "-o", str(tmp_path)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_unknown_device():
    with pytest.raises(tables.TableError, match="no tables for device 'nfet_01v8'"):
        tables.Tables(COMMITTED).table("nfet_01v8", "tt")


# ---- regeneration -----------------------------------------------------------

REDUCED = ["tables", "--device", "nfet_g5v0d10v5", "--corner", "tt", "--temp", "27", "--length", "2", "8",
           "--width", "0.42", "10", "--vds", "0.2", "1.0", "--vsb", "0.5", "--vgs", "0.3", "0.7", "0.1"]


def differences(fresh, committed_table):
    """Largest relative difference per quantity at the points of the fresh grid."""
    where = np.ix_(*[[index(committed_table, name, value) for value in fresh[name]] for name in tables.AXES])
    return {quantity: float(np.max(np.abs(fresh[quantity] / committed_table.quantities[quantity][where] - 1)))
            for quantity in tables.QUANTITIES}


def test_reduced_grid_regenerates_committed_table(library, tmp_path, capsys):
    output = tmp_path / "tables"
    assert cli.main(REDUCED + ["-o", str(output), "--work", str(tmp_path / "runs"), "--workers", "1"]) == 0
    assert "tables [" in capsys.readouterr().err

    table = tables.Table(output / "nfet_g5v0d10v5_tt.npz")
    fresh = {**table.axes, **table.quantities}
    assert fresh["id"].shape == (1, 2, 2, 1, 2, 5)
    committed = library.table("nfet_g5v0d10v5", "tt")
    for quantity, difference in differences(fresh, committed).items():
        assert difference < 0.005, quantity

    # the comparison notices a 1 % shift in one value
    shifted = dict(fresh)
    shifted["gds"] = fresh["gds"].copy()
    shifted["gds"][0, 1, 0, 0, 0, 2] *= 1.01
    assert differences(shifted, committed)["gds"] > 0.005
