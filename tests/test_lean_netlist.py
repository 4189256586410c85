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
X8 VSS VSS VDD rppd l=10u w=1u b=0
X9 A VSS VSS rppd l=10u w=1u b=0
C0 A VSS 1e-15
.ends core
"""


def devices(lines):
    return [line.split() for line in lines if lean_netlist.device(line)]


def test_dummies_drop_and_fingers_join():
    out, dropped = lean_netlist.lean(NETLIST.splitlines(keepends=True))
    assert dropped == 3
    rows = devices(out)
    assert [row[0] for row in rows] == ["X0", "X4", "X5", "X7", "X9"]
    assert rows[0][-1] == "m=5"
    assert "m=" not in " ".join(rows[1] + rows[2] + rows[3])
    assert any(line.startswith("C0 A VSS") for line in out)
    assert out[0] == "* test\n" and out[-1] == ".ends core\n"


def test_wrong_terminal_count_fails():
    with pytest.raises(SystemExit, match="terminals"):
        lean_netlist.lean(["X0 p1 GP VDD sg13_hv_pmos w=10u l=4u\n"])


def test_netlist_without_devices_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt core A B\nC0 A B 1e-15\n.ends core\n")
    with pytest.raises(SystemExit, match="no devices"):
        lean_netlist.main(str(source), str(tmp_path / "out.spice"))
