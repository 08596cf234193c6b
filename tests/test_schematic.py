# -----------------------------------------------------------------------------
# test_schematic.py  defect_cmp schematic against its reference netlist
# -----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nevsize import netlist, params

ROOT      = Path(__file__).parents[1]
CASES     = Path(__file__).parent / "cases" / "netlist"
REFERENCE = CASES / "defect_cmp_reference.spice"
SIZES     = ROOT / "design" / "params" / "defect_cmp.spice"
SIZE_KEYS = ("w", "l")


# ---- reading ----------------------------------------------------------------

def read(text: str) -> tuple[list[str], dict[str, tuple[str, list[str], dict[str, str]]]]:
    """Ports and instances (model, nodes, W and L as written) of the one subcircuit."""
    ports, devices = None, {}
    for number, line in netlist.logical_lines(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            ports = stripped.split()[2:]
        elif lowered.startswith(".ends"):
            continue
        elif lowered[0] == "x":
            first = netlist.ASSIGNMENT.search(stripped)
            head = stripped[: first.start()] if first else stripped
            tokens = head.split()
            if len(tokens) < 3:
                raise ValueError(f"line {number}: instance without nodes or model")
            sizes = {key.lower(): value.strip("'\"{}").lower()
                     for key, value in netlist.ASSIGNMENT.findall(stripped[len(head):])
                     if key.lower() in SIZE_KEYS}
            if tokens[0] in devices:
                raise ValueError(f"line {number}: {tokens[0]} appears twice")
            devices[tokens[0]] = (tokens[-1].lower(), tokens[1:-1], sizes)
        else:
            raise ValueError(f"line {number}: unread line '{stripped}'")
    if ports is None:
        raise ValueError("no .subckt line")
    return ports, devices


def differences(reference: str, schematic: str) -> list[str]:
    """Every difference in ports, devices, models, sizes and connectivity.

    Instances are matched by name, so the nets of the two netlists must map
    one to one, ports onto themselves.
    """
    ports, wanted = read(reference)
    found_ports, found = read(schematic)
    problems = []
    if found_ports != ports:
        problems.append(f"ports {' '.join(found_ports)} instead of {' '.join(ports)}")
    for name in sorted(set(wanted) ^ set(found)):
        problems.append(f"{name} only in the {'reference' if name in wanted else 'schematic'}")

    forward, backward = {port: port for port in ports}, {port: port for port in ports}
    for name in sorted(set(wanted) & set(found)):
        model, nodes, sizes = wanted[name]
        other_model, other_nodes, other_sizes = found[name]
        if other_model != model:
            problems.append(f"{name} is {other_model} instead of {model}")
        if other_sizes != sizes:
            problems.append(f"{name} has {other_sizes} instead of {sizes}")
        if len(other_nodes) != len(nodes):
            problems.append(f"{name} has {len(other_nodes)} terminals instead of {len(nodes)}")
            continue
        for position, (net, other) in enumerate(zip(nodes, other_nodes)):
            mapped, mapped_back = forward.setdefault(net, other), backward.setdefault(other, net)
            if mapped != other or mapped_back != net:
                problems.append(f"{name} terminal {position + 1}: {other} where the reference has {net} "
                                f"(already {net} = {mapped} and {mapped_back} = {other})")
    return problems


def numeric_sizes(text: str) -> dict[str, dict[str, float]]:
    values = params.read(SIZES)
    _, devices = read(netlist.numeric(text, values, "defect_cmp"))
    return {name: {key: float(value) for key, value in sizes.items()}
            for name, (_, _, sizes) in devices.items()}


# ---- schematic --------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory) -> str:
    folder = tmp_path_factory.mktemp("xschem")
    assert shutil.which("xschem"), "xschem not found on PATH"
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    # the command of the Makefile's schematic rule
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschemrc",
                             "--tcl", "set undo_type memory; set top_is_subckt 1",
                             "-o", str(folder), "-N", "defect_cmp.spice", "design/defect_cmp.sch"],
                            cwd=ROOT, env=dict(os.environ), capture_output=True, text=True, timeout=120)
    output = folder / "defect_cmp.spice"
    assert result.returncode == 0 and output.is_file() and output.stat().st_size, \
        f"xschem wrote no netlist: {result.stderr.strip()}"
    return output.read_text()


def test_schematic_matches_reference(schematic):
    assert differences(REFERENCE.read_text(), schematic) == []


def test_schematic_sizes_match_reference(schematic):
    wanted = numeric_sizes(REFERENCE.read_text())
    assert numeric_sizes(schematic) == wanted
    sizes = params.read(SIZES)
    assert wanted["XR1"] == {"l": sizes["l_cres"]}
    assert wanted["XM1"] == {"w": sizes["w_cin"], "l": sizes["l_cin"]}


# ---- the comparison itself --------------------------------------------------

REFERENCE_TEXT = REFERENCE.read_text()


def test_renamed_internal_nets_match():
    renamed = REFERENCE_TEXT
    for net, other in (("T1", "net3"), ("A", "net9"), ("B", "net10")):
        renamed = re.sub(rf"(?<= ){net}(?= )", other, renamed)
    assert renamed.count("net9") == 6
    assert differences(REFERENCE_TEXT, renamed) == []


@pytest.mark.parametrize("old, new, message", [
    ("XM2 A INN S2 T1", "XM2 A INN S2 VSS", "XM2 terminal 4"),
    ("XM2 A INN", "XM2 B INN", "XM2 terminal 1"),
    ("XR4 S4 T2 VSS", "XR4 S4 T1 VSS", "XR4 terminal 2"),
    ("XGL F3 NBIAS", "XGL F3 EN", "XGL terminal 2"),
    ("XS3 X EN F3", "XS3 X EN F2", "XS3 terminal 3"),
    ("XPB B A VDD VDD", "XPB B A TB VDD", "XPB terminal 3"),
    ("XRP TB T VDD", "XRP TB A VDD", "XRP terminal 2"),
    ("XFB X Y F4", "XFB X OUT F4", "XFB terminal 2"),
    ("XDN OUT Y VSS VSS sky130_fd_pr__nfet", "XDN OUT Y VSS VSS sky130_fd_pr__pfet", "XDN is"),
    ("W=w_cdrive_n", "W=w_cdrive_p", "XDN has"),
    ("XR1 S1 T1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=l_cres",
     "XR1 S1 T1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=l_cin", "XR1 has"),
    ("XUB B TB VDD VDD", "XUC B TB VDD VDD", "XUB only in the reference"),
    ("XEN ENB EN", "XEN EN", "XEN has 3 terminals"),
    (".subckt defect_cmp INP INN REFP REFN", ".subckt defect_cmp INN INP REFP REFN", "ports"),
])
def test_each_change_is_found(old, new, message):
    assert REFERENCE_TEXT.count(old) == 1
    found = differences(REFERENCE_TEXT, REFERENCE_TEXT.replace(old, new))
    assert found and any(line.startswith(message) for line in found), found


@pytest.mark.parametrize("text, message", [
    (REFERENCE_TEXT.replace(".subckt defect_cmp", "* .subckt defect_cmp"), "no .subckt line"),
    (REFERENCE_TEXT + "R1 A B 1k\n", "unread line"),
    (REFERENCE_TEXT + "XEP ENB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=w_cen L=l_cen\n", "appears twice"),
    ("XM1 B\n", "instance without nodes"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        read(text)
