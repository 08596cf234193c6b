# -----------------------------------------------------------------------------
# test_netlist.py  numeric netlist step
# -----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from nevsize import kit, netlist, params

CASES = Path(__file__).parent / "cases"
RAW = (CASES / "netlist" / "cell_raw.spice").read_text()
SIZES = {"w_in": 25.0, "l_in": 0.5, "w_load": 2.0, "l_load": 2.0, "w_comp": 30.0, "l_comp": 30.0}


def instance_values(text: str, name: str) -> dict[str, str]:
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return dict(re.findall(r"(\w+)=(\S+)", line))


def test_sizes_become_numbers():
    text = netlist.numeric(RAW, SIZES, "cell_raw")
    values = instance_values(text, "XP1")
    assert values["W"] == "25" and values["L"] == "0.5"
    assert instance_values(text, "XCC")["W"] == "30"
    assert "w_in" not in text and "'" not in text and "{" not in text


def test_expressions_match_hand_values():
    # nf = 1, W = 25: ad = 1 * 25 * 0.29, ps = 2 * 1 * (25 + 0.29), nrd = 0.29 / 25
    values = instance_values(netlist.numeric(RAW, SIZES, "cell_raw"), "XP1")
    assert float(values["ad"]) == pytest.approx(7.25)
    assert float(values["as"]) == pytest.approx(7.25)
    assert float(values["ps"]) == pytest.approx(50.58)
    assert float(values["nrd"]) == pytest.approx(0.0116)


def test_continuation_lines_are_joined():
    text = netlist.numeric(RAW, SIZES, "cell_raw")
    assert not any(line.startswith("+") for line in text.splitlines())
    assert "sb=0" in next(line for line in text.splitlines() if line.startswith("XP1 "))


@pytest.mark.parametrize("name, value, message", [
    ("l_in", 20.3, "L=20.3 um is outside"),
    ("l_in", 0.49, "L=0.49 um is outside"),
    ("w_in", 0.41, "W=0.41 um is outside"),
    ("w_in", 1010.5, "W=1010.5 um is outside"),
    ("w_comp", 30.1, "W=30.1 um is outside"),
    ("l_comp", 1.9, "L=1.9 um is outside"),
])
def test_size_just_past_each_limit_fails(name, value, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.numeric(RAW, SIZES | {name: value}, "cell_raw")


@pytest.mark.parametrize("name, value", [("l_in", 20.2), ("l_in", 0.5), ("w_in", 0.42), ("w_comp", 30.0)])
def test_size_on_each_limit_passes(name, value):
    netlist.numeric(RAW, SIZES | {name: value}, "cell_raw")


def test_missing_size_fails_with_its_name():
    sizes = dict(SIZES)
    del sizes["l_load"]
    with pytest.raises(netlist.NetlistError, match="unknown parameter 'l_load'"):
        netlist.numeric(RAW, sizes, "cell_raw")


def test_multiplier_on_own_subcircuit_fails():
    text = RAW + "XC1 VK OUT VDD VSS cell m=2\n"
    with pytest.raises(netlist.NetlistError, match="repeat the instance"):
        netlist.numeric(text, SIZES, "cell_raw")


def test_unknown_model_fails():
    text = RAW.replace("sky130_fd_pr__pfet_g5v0d10v5", "nokit__pfet")
    with pytest.raises(netlist.NetlistError, match="nokit__pfet"):
        netlist.numeric(text, SIZES, "cell_raw")


@pytest.mark.parametrize("garbage, message", [
    ("W=w_in*", "cannot read expression"),
    ("W='open(1)'", "unsupported term"),
    ("W=w_in L=l_in ~~", "unparsed text"),
])
def test_garbled_instance_fails(garbage, message):
    text = RAW.replace("W=w_load", garbage, 1)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.numeric(text, SIZES, "cell_raw")


def test_param_line_in_cell_netlist_fails():
    with pytest.raises(netlist.NetlistError, match=r"\.param in a cell netlist"):
        netlist.numeric(".param w_in=3\n" + RAW, SIZES, "cell_raw")


def test_build_reports_missing_inputs(tmp_path):
    with pytest.raises(netlist.NetlistError, match="netlist not found"):
        netlist.build(tmp_path / "absent.spice", CASES / "params" / "good.spice", tmp_path / "out.spice")
    raw = tmp_path / "cell.spice"
    raw.write_text(RAW)
    with pytest.raises(params.ParamError, match="not found"):
        netlist.build(raw, tmp_path / "absent.spice", tmp_path / "out.spice")


# ---- kit resistor -----------------------------------------------------------

RESISTOR = "XR1 S1 T1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=l_cres mult=1 m=1\n"
LIMITS   = kit.device("sky130_fd_pr__res_xhigh_po_0p35")


def with_resistor(line: str = RESISTOR) -> str:
    return RAW.replace(".ends", line + ".ends")


def test_resistor_takes_its_length():
    text = netlist.numeric(with_resistor(), SIZES | {"l_cres": 1400.0}, "cell_raw")
    assert instance_values(text, "XR1") == {"L": "1400", "mult": "1", "m": "1"}


@pytest.mark.parametrize("length", [LIMITS.l_min, LIMITS.l_max])
def test_resistor_length_on_each_limit_passes(length):
    netlist.numeric(with_resistor(), SIZES | {"l_cres": length}, "cell_raw")


@pytest.mark.parametrize("length", [LIMITS.l_min - 0.01, LIMITS.l_max + 0.5])
def test_resistor_length_just_past_each_limit_fails(length):
    with pytest.raises(netlist.NetlistError, match=f"XR1 L={params.format_number(length)} um is outside"):
        netlist.numeric(with_resistor(), SIZES | {"l_cres": length}, "cell_raw")


def test_resistor_without_length_fails():
    with pytest.raises(netlist.NetlistError, match="XR1 has no L"):
        netlist.numeric(with_resistor(RESISTOR.replace("L=l_cres ", "")), SIZES, "cell_raw")


@pytest.mark.parametrize("width", ["0.35", "w_in"])
def test_resistor_with_a_width_fails(width):
    with pytest.raises(netlist.NetlistError, match="XR1 gives W"):
        text = with_resistor(RESISTOR.replace("mult=1", f"W={width} mult=1"))
        netlist.numeric(text, SIZES | {"l_cres": 100.0}, "cell_raw")
