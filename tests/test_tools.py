# -----------------------------------------------------------------------------
# test_tools.py  make stops on a missing tool or kit
# -----------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from nevsize import cli, kit

ROOT = Path(__file__).parents[1]


def make_tools(environment):
    return subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "tools"],
                          env=environment, capture_output=True, text=True)


def test_tools_present():
    assert make_tools(dict(os.environ)).returncode == 0


def test_missing_pdk_root_is_named():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = make_tools(environment)
    assert result.returncode != 0 and "PDK_ROOT is not set" in result.stderr


@pytest.mark.parametrize("tool", ["ngspice", "xschem", "magic"])
def test_missing_tool_is_named(tool, tmp_path):
    # a PATH of links to every tool but one
    for other in ["ngspice", "xschem", "magic", "netgen", "klayout", "signoff", "bash", "test"]:
        found = shutil.which(other)
        if other != tool and found:
            (tmp_path / other).symlink_to(found)
    environment = dict(os.environ, PATH=str(tmp_path))
    make = shutil.which("make")
    result = subprocess.run([make, "--no-print-directory", "-C", str(ROOT), "tools"],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and f"{tool} not found" in result.stderr


def test_wrong_kit_name_fails(capsys):
    assert cli.main(["kit", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_kit_under_a_wrong_root_fails(tmp_path):
    with pytest.raises(kit.KitError, match="not found under PDK_ROOT"):
        kit.kit("sky130A", str(tmp_path))


@pytest.mark.parametrize("cell, parameters", [
    ("median_cell", "design/params/median3.spice"),
    ("median3",     "design/params/median3.spice"),
    ("defect_cmp",  "design/params/defect_cmp.spice"),
])
def test_each_cell_netlist_takes_its_parameter_file(cell, parameters):
    target = f"build/netlist/{cell}.spice"
    result = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "-n", "-B", target],
                            env=dict(os.environ), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    commands = [line for line in result.stdout.splitlines() if "nevsize netlist" in line]
    assert commands == [f".venv/bin/nevsize netlist build/xschem/{cell}.spice -p {parameters} "
                        "-o build/netlist"]
