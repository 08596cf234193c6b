# -----------------------------------------------------------------------------
# test_layout.py  layout script and its parameter file
# -----------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
SCRIPT = Path("layout") / "median_cell.tcl"
SIZES = Path("design") / "params" / "median3.tcl"
GDS = Path("build") / "gds" / "median_cell.gds"


def magic(project: Path) -> subprocess.CompletedProcess:
    """The Makefile's MAGIC command on the median cell script of a project copy."""
    pdk_root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK", "sky130A")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                          cwd=project, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)


def project_copy(folder: Path, with_sizes: bool) -> Path:
    (folder / SCRIPT).parent.mkdir(parents=True)
    shutil.copy(ROOT / SCRIPT, folder / SCRIPT)
    if with_sizes:
        (folder / SIZES).parent.mkdir(parents=True)
        shutil.copy(ROOT / SIZES, folder / SIZES)
    return folder


def test_missing_sizes_stop_magic(tmp_path):
    result = magic(project_copy(tmp_path, with_sizes=False))
    assert result.returncode != 0
    assert "design/params/median3.tcl not found" in result.stdout + result.stderr
    assert not (tmp_path / GDS).exists()


def test_sizes_present_write_gds(tmp_path):
    result = magic(project_copy(tmp_path, with_sizes=True))
    assert result.returncode == 0, result.stderr[-2000:]
    assert (tmp_path / GDS).stat().st_size > 0
