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


def stored(table, quantity, temp, length, vsb, vds, vgs):
    where = tuple(index(table, name, value) for name, value in
                  zip(tables.AXES, (temp, length, vsb, vds, vgs)))
    return float(table.quantities[quantity][where])


# ---- committed files --------------------------------------------------------

@pytest.mark.parametrize("device", tables.DEVICES)
@pytest.mark.parametrize("corner", kit.PROCESS_CORNERS)
def test_committed_table_holds_the_full_grid(library, device, corner):
    table = library.table(device, corner)
    grid = tables.Grid()
    for name in tables.AXES:
        assert np.allclose(table.axes[name], getattr(grid, name))
    for quantity in tables.QUANTITIES:
        assert table.quantities[quantity].dtype == np.float32
        assert table.quantities[quantity].shape == (3, 6, 5, 5, 361)
    assert table.settings["model"] == f"sky130_fd_pr__{device}"
    assert table.settings["library"] == "libs.tech/combined/sky130.lib.spice"
    assert np.all(table.quantities["id"][..., -1] > table.quantities["id"][..., 0])


# ---- second simulation ------------------------------------------------------

OPERATING_POINT = """* operating point of one {model}
{header}
vg g 0 {vgs:g}
vb b 0 {vbs:g}
vd d 0 {vds:g}
x1 d g 0 b {model} l=2 w=10

.control
op
wrdata op.dat {vectors}
.endc
.end
"""


@pytest.mark.parametrize("device", tables.DEVICES)
def test_table_point_matches_operating_point(library, device, tmp_path):
    sign = 1 if device.startswith("nfet") else -1
    model = f"sky130_fd_pr__{device}"
    quantities = {"id": "id", "gm": "gm", "gds": "gds", "cgg": "cgg"}
    vectors = " ".join(f"@m.x1.m{model}[{parameter}]" for parameter in quantities.values())
    deck = OPERATING_POINT.format(model=model, header=spice.header("tt", 27).rstrip(),
                                  vgs=sign * 0.6, vbs=-sign * 0.5, vds=sign * 1.0, vectors=vectors)
    spice.run(deck, tmp_path, name="op")
    simulated = np.abs(spice.read_wrdata(tmp_path / "op.dat", len(quantities))[0, 1:])

    table = library.table(device, "tt")
    for quantity, value in zip(quantities, simulated):
        assert stored(table, quantity, 27, 2, 0.5, 1.0, 0.6) == pytest.approx(value, rel=0.02), quantity


# ---- look-up ----------------------------------------------------------------

def test_gm_id_at_grid_point_equals_arrays(library):
    table = library.table("nfet_g5v0d10v5", "tt")
    point = table.point(vgs=0.45, length=4, vds=0.5, vsb=1.0, temp=-40)
    gm = stored(table, "gm", -40, 4, 1.0, 0.5, 0.45)
    drain = stored(table, "id", -40, 4, 1.0, 0.5, 0.45)
    assert point["gm_id"] == pytest.approx(gm / drain, rel=1e-6)
    assert point["gds"] == pytest.approx(stored(table, "gds", -40, 4, 1.0, 0.5, 0.45), rel=1e-6)


@pytest.mark.parametrize("quantity", ["gm_id", "id", "gds", "cgg"])
def test_length_between_grid_values_lies_between_neighbours(library, quantity):
    table = library.table("pfet_g5v0d10v5", "ss")
    values = [table.point(vgs=0.7, length=length, vds=1.0, vsb=0.5, temp=85)[quantity]
              for length in (2, 3, 4)]
    assert min(values[0], values[2]) <= values[1] <= max(values[0], values[2])
    assert values[1] not in (values[0], values[2])


def test_vgs_at_id_of_a_10_2_device(library):
    # ngspice gives 9.61 nA at VGS 0.55 V for this bias
    table = library.table("nfet_g5v0d10v5", "tt")
    vgs = table.vgs_at_id(10e-9, width=10, length=2, vds=1.0)
    assert 0.55 < vgs < 0.56
    assert table.point(vgs, 2, 1.0)["id"] == pytest.approx(10e-9, rel=1e-6)


def test_vgs_at_id_scales_with_width(library):
    table = library.table("nfet_g5v0d10v5", "tt")
    assert table.vgs_at_id(20e-9, 20, 2, 1.0) == pytest.approx(table.vgs_at_id(10e-9, 10, 2, 1.0))


def test_at_gm_id_round_trip(library):
    table = library.table("pfet_g5v0d10v5", "tt")
    result = table.at_gm_id(15.0, length=4, vds=0.5, vsb=0.0, temp=27)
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
])
def test_request_past_grid_names_axis_and_range(library, request_, message):
    table = library.table("nfet_g5v0d10v5", "tt")
    bias = dict(length=2, vds=1.0, vsb=0.0, temp=27) | request_
    with pytest.raises(tables.TableError, match=message):
        table.at_gm_id(12.0, **bias)
    with pytest.raises(tables.TableError, match=message):
        table.point(0.6, **bias)


def test_gm_id_above_the_device_maximum(library):
    table = library.table("nfet_g5v0d10v5", "tt")
    curve = table.curve(2, 1.0)
    highest = curve.gm_id[curve["id"] >= table.floor(2)].max()
    table.at_gm_id(highest * 0.999, 2, 1.0)
    with pytest.raises(tables.TableError, match=r"gm/ID = .* is outside what .* reaches .*\(.* \.\. .* /V\)"):
        table.at_gm_id(highest * 1.01, 2, 1.0)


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
        contents["gm"] = contents["gm"][:, :, :, :, :300]
    broken = copy_with(tmp_path, truncate)
    with pytest.raises(tables.TableError, match=r"'gm' has shape \(3, 6, 5, 5, 300\) where \(3, 6, 5, 5, 361\)"):
        broken.table("nfet_g5v0d10v5", "tt")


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
           "--vds", "0.2", "1.0", "--vsb", "0.5", "--vgs", "0.3", "0.7", "0.1"]


def differences(fresh, committed_table):
    """Largest relative difference per quantity at the points of the fresh grid."""
    where = np.ix_(*[[index(committed_table, name, value) for value in fresh[name]] for name in tables.AXES])
    return {quantity: float(np.max(np.abs(fresh[quantity] / committed_table.quantities[quantity][where] - 1)))
            for quantity in tables.QUANTITIES}


def test_reduced_grid_regenerates_committed_table(library, tmp_path, capsys):
    output = tmp_path / "tables"
    assert cli.main(REDUCED + ["-o", str(output), "--work", str(tmp_path / "runs"), "--workers", "1"]) == 0
    assert "tables [" in capsys.readouterr().err

    fresh = dict(np.load(output / "nfet_g5v0d10v5_tt.npz"))
    assert fresh["id"].shape == (1, 2, 1, 2, 5)
    committed = library.table("nfet_g5v0d10v5", "tt")
    for quantity, difference in differences(fresh, committed).items():
        assert difference < 0.005, quantity

    # the comparison notices a 1 % shift in one value
    shifted = dict(fresh)
    shifted["gds"] = fresh["gds"].copy()
    shifted["gds"][0, 1, 0, 0, 2] *= 1.01
    assert differences(shifted, committed)["gds"] > 0.005
