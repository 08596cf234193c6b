# -----------------------------------------------------------------------------
# test_repository.py  committed files name no path of one machine
# -----------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]


def kit_roots() -> list[str]:
    """PDK_ROOT as set and as resolved. The flow cannot run without it, so an unset one fails."""
    value = os.environ.get("PDK_ROOT", "").rstrip("/")
    if not value:
        pytest.fail("PDK_ROOT is not set; it must name the folder that holds the PDK")
    return sorted({value, os.path.realpath(value)})


def tracked_text_files(root: Path = ROOT) -> list[Path]:
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, text=True)
    assert listed.returncode == 0, f"git ls-files failed: {listed.stderr.strip()}"
    names = [name for name in listed.stdout.split("\0") if name]
    assert names, "git ls-files lists no file"
    files = [root / name for name in names if not name.endswith(".npz")]
    return [path for path in files if path.is_file() and b"\0" not in path.read_bytes()[:8192]]


def holders(files, paths) -> list[str]:
    return [f"{file}: {path}" for file in files for path in paths if path.encode() in file.read_bytes()]


# ---- committed files --------------------------------------------------------

def test_no_tracked_file_holds_pdk_root():
    found = holders(tracked_text_files(), kit_roots())
    assert not found, "PDK_ROOT in committed files:\n" + "\n".join(found)


# ---- the search itself ------------------------------------------------------

def test_planted_paths_are_found(tmp_path, monkeypatch):
    kits = tmp_path / "kits"
    monkeypatch.setenv("PDK_ROOT", f"{kits}/")
    deck = tmp_path / "deck.spice"
    deck.write_text(f".lib {kits}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    setup = tmp_path / "setup.tcl"
    setup.write_text(f"if {{![info exists env(PDK_ROOT)]}} {{set env(PDK_ROOT) {kits}}}\n")
    clean = tmp_path / "clean.spice"
    clean.write_text(".include ../design/params/median3.spice\n* $PDK_ROOT/sky130A\n")
    assert holders([deck, setup, clean], kit_roots()) == [f"{deck}: {kits}", f"{setup}: {kits}"]


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PDK_ROOT is not set"):
        kit_roots()


def test_only_tracked_text_files_are_read(tmp_path):
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    (tmp_path / "deck.spice").write_text("* deck\n")
    (tmp_path / "table.npz").write_bytes(b"PK\0\0")
    (tmp_path / "plot.png").write_bytes(b"\x89PNG\0\0")
    (tmp_path / "loose.spice").write_text("* not tracked\n")
    subprocess.run(["git", "add", "deck.spice", "table.npz", "plot.png"], cwd=tmp_path, check=True)
    assert tracked_text_files(tmp_path) == [tmp_path / "deck.spice"]


def test_folder_outside_git_fails(tmp_path):
    with pytest.raises(AssertionError, match="git ls-files failed"):
        tracked_text_files(tmp_path)
