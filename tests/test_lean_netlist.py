import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("lean_netlist", os.path.join(ROOT, "layout", "lean_netlist.py"))
lean_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lean_netlist)

NETLIST = """* test
.subckt core VDD VSS A B
X0 p1 GP VDD VDD sg13_hv_pmos w=10u l=4u
X1 VDD VDD VDD VDD sg13_hv_pmos w=10u l=4u
X2 p1 GP VDD VDD sg13_hv_pmos w=10u l=4u
X3 p1 GP VDD VDD sg13_hv_pmos w=10u l=4u m=3
X4 p1 GP VDD VDD sg13_hv_pmos w=5u l=4u
X5 A A B VSS npn13g2 nx=1
X6 VSS VSS VSS VSS npn13g2 nx=1
X7 B A B VSS npn13g2 nx=1
X10 B A B VSS npn13g2 nx=1
X8 VSS VSS VDD rppd l=10u w=1u b=0
X9 A VSS VSS rppd l=10u w=1u b=0
C0 A VSS 1e-15
C1 net_body VSS 2e-14
C2 net_body A 1e-16
Rfloat0 net_body 0 1e15
.ends core
"""

SCHEMATIC = """.subckt core VDD VSS A B
XQ1 A A B VSS npn13G2 Nx=1 selft=0        ; reason
XQ2 B A B VSS npn13G2 Nx=1 selft=0
XM1 p1 GP VDD VDD sg13_hv_pmos w=20u l=4u
XR1 A VSS VSS rppd w=1u l=10u b=0
.ends core
"""


def devices(lines):
    return [line.split() for line in lines if lean_netlist.device(line)]


def test_dummies_drop_and_fingers_join():
    out, dropped = lean_netlist.lean(NETLIST.splitlines(keepends=True))
    assert dropped == 3
    rows = devices(out)
    assert [row[0] for row in rows] == ["X0", "X4", "X5", "X7", "X10", "X9"]
    assert rows[0][-1] == "m=5"
    assert "m=" not in " ".join(rows[1] + rows[2] + rows[3] + rows[4])
    assert any(line.startswith("C0 A VSS") for line in out)
    assert out[0] == "* test\n" and out[-1] == ".ends core\n"


def test_resistor_bodies_drop():
    out, _ = lean_netlist.lean(NETLIST.splitlines(keepends=True))
    assert not any("net_body" in line for line in out)
    assert sum(line.startswith("C") for line in out) == 1


def test_schematic_options_reach_the_npn_only():
    options = lean_netlist.schematic_options(SCHEMATIC.splitlines(keepends=True))
    assert options == {"npn13g2": {"selft": "0"}}
    out, _ = lean_netlist.lean(NETLIST.splitlines(keepends=True), options)
    rows = devices(out)
    assert [row[-1] for row in rows[2:5]] == ["selft=0"] * 3
    assert not any("selft" in " ".join(row) for row in rows[:2] + rows[5:])


def test_options_that_differ_are_not_copied():
    schematic = SCHEMATIC.replace("XQ2 B A B VSS npn13G2 Nx=1 selft=0", "XQ2 B A B VSS npn13G2 Nx=1 selft=1")
    assert lean_netlist.schematic_options(schematic.splitlines(keepends=True)) == {}


def test_wrong_terminal_count_fails():
    with pytest.raises(SystemExit, match="terminals"):
        lean_netlist.lean(["X0 p1 GP VDD sg13_hv_pmos w=10u l=4u\n"])


def test_netlist_without_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt core A B\nC0 A B 1e-15\n.ends core\n")
    with pytest.raises(SystemExit, match="no devices"):
        lean_netlist.main(str(source), str(source), str(tmp_path / "out.spice"))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lean_netlist.main(os.path.join(ROOT, "cells", "bgr_core.spice"), str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice"))


def test_devices_follow_the_schematics_model_order():
    order = lean_netlist.schematic_order(SCHEMATIC.splitlines(keepends=True))
    assert order == ["npn13g2", "sg13_hv_pmos", "rppd"]
    out, _ = lean_netlist.lean(NETLIST.splitlines(keepends=True))
    ordered = lean_netlist.in_order(out, order)
    assert [row[0] for row in devices(ordered)] == ["X5", "X7", "X10", "X0", "X4", "X9"]
    assert ordered[:2] == out[:2] and ordered[-1] == ".ends core\n"
    assert sorted(ordered) == sorted(out)
