from pathlib import Path

import numpy as np
import pytest

from benchdata import good_point, write_table
from cutrail import stress
from cutrail.tables import BenchError

CELLS = """
.subckt leaf VDD VSS IN OUT
XMN OUT IN VSS VSS sg13_hv_nmos w=1u l=0.6u ; a comment
XMP OUT IN VDD VDD sg13_hv_pmos
+ w=2u l=0.5u
XR OUT VSS VSS rppd w=0.5u l=10u b=0
C1 OUT VSS 1f
.ends leaf
.subckt top VDD VSS A Y
XQ A A mid VSS npn13G2 Nx=1
XL VDD VSS mid Y leaf
.ends top
"""
TOP = "XDUT VDD 0 A Y top"


def test_flatten_maps_terminals_through_the_hierarchy():
    devices = {path: (kind, nets) for path, kind, nets in stress.flatten(stress.read_subcircuits([CELLS]), TOP)}
    assert devices == {
        "xdut.xq": ("npn", {"c": "a", "b": "a", "e": "xdut.mid", "bn": "0"}),
        "xdut.xl.xmn": ("hv_nmos", {"d": "y", "g": "xdut.mid", "s": "0", "b": "0"}),
        "xdut.xl.xmp": ("hv_pmos", {"d": "y", "g": "xdut.mid", "s": "vdd", "b": "vdd"}),
    }
    assert stress.nets_of(list(stress.flatten(stress.read_subcircuits([CELLS]), TOP))) == ["a", "vdd", "xdut.mid", "y"]


@pytest.mark.parametrize("cells, message", [
    (CELLS.replace("rppd", "mystery"), "no rule for mystery"),
    (CELLS.replace(" mid Y leaf", " mid leaf"), "3 nets for leaf, which has 4 ports"),
    (CELLS.replace(".ends top", ""), "has no .ends"),
    (CELLS.replace("XQ A A mid VSS", "XQ A A mid"), "3 nets for npn13g2, expected 4"),
])
def test_flatten_refuses_what_it_cannot_map(cells, message):
    with pytest.raises(BenchError, match=message):
        stress.flatten(stress.read_subcircuits([cells]), TOP)


def test_mos_peaks_are_magnitudes_of_each_pair():
    waves = {"d": np.array([0.0, 3.0, 1.0]), "g": np.array([3.6, 0.0, 0.5]), "s": np.array([0.2, 0.0, 0.0]), "0": np.zeros(3)}
    terminals = {"d": "d", "g": "g", "s": "s", "b": "0"}
    assert stress.device_peaks("hv_nmos", terminals, waves) == pytest.approx({"vgs": 3.4, "vgd": 3.6, "vds": 3.0})


def test_npn_peaks_keep_forward_and_reverse_apart():
    waves = {"c": np.array([1.0, 0.0]), "b": np.array([0.8, 0.1]), "e": np.array([0.0, 2.0]), "0": np.zeros(2)}
    terminals = {"c": "c", "b": "b", "e": "e", "bn": "0"}
    assert stress.device_peaks("npn", terminals, waves) == pytest.approx(
        {"vbe": 0.8, "veb": 1.9, "vbc": 0.1, "vcb": 0.2, "vce": 2.0})


def mos(path, kind="hv_nmos"):
    return (path, kind, {"d": "d", "g": "g", "s": "0", "b": "0"})


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_merge_keeps_the_worst_case_in_either_order(order):
    swings = {"first": 3.0, "second": 3.5}
    table = {}
    for case in order:
        waves = {"d": np.array([0.0, 1.0]), "g": np.array([0.0, swings[case]]), "0": np.zeros(2)}
        stress.merge_peaks(table, [mos("m1")], case, waves)
    assert table["m1"][1]["vgs"] == (pytest.approx(3.5), "second")


def test_figures_per_class_and_the_count_over_the_rating():
    table = {
        "n1": ("hv_nmos", {"vgs": (3.4, "a"), "vgd": (1.0, "a"), "vds": (2.0, "b")}),
        "n2": ("hv_nmos", {"vgs": (1.0, "a"), "vgd": (3.2, "a"), "vds": (4.0, "a")}),
        "p1": ("hv_pmos", {"vgs": (2.0, "a"), "vgd": (3.31, "b"), "vds": (1.0, "a")}),
        "q1": ("npn", {"vbe": (0.7, "a"), "veb": (0.1, "a"), "vbc": (0.0, "a"), "vcb": (1.5, "a"), "vce": (0.7, "a")}),
    }
    figures = stress.figures(table)
    assert figures["hv_nmos_vgs_max_v"] == 3.4 and figures["hv_nmos_vgd_max_v"] == 3.2 and figures["hv_nmos_vds_max_v"] == 4.0
    assert figures["hv_pmos_vgd_max_v"] == 3.31
    assert figures["hv_nmos_gate_max_v"] == 3.4 and figures["hv_pmos_gate_max_v"] == 3.31
    assert figures["npn_vcb_max_v"] == 1.5 and figures["npn_veb_max_v"] == 0.1
    assert figures["hv_gate_over_rating_count"] == 2
    del table["q1"]
    with pytest.raises(BenchError, match="no npn device"):
        stress.figures(table)


def write_case(folder, name, nets, vout_end=1.2, **probes):
    time = np.linspace(0, 10e-6, 11)
    columns = {"time": time}
    point = {"vsup": np.full(time.size, 3.3), **good_point(time.size)}
    point["vout"] = np.full(time.size, 1.2)
    point["vout"][-1] = vout_end
    point.update(probes)
    for probe, vector in stress.PROBES.items():
        columns[vector] = point[probe]
    for vector in stress.saved_vectors(nets)[len(stress.PROBES):]:
        columns[vector] = np.linspace(0, 1, time.size)
    write_table(folder / f"{name}.dat", columns)


def enable_probes(powered_down=True, kicked=True, vout_start=1.2):
    """Regulation, power-down over rows 3 to 6, the kick at row 7 and regulation again."""
    off = np.zeros(11, dtype=bool)
    off[3:7] = powered_down
    point = good_point(11)
    vout = np.where(off, 0.01, 1.2)
    vout[0] = vout_start
    vkick = np.zeros(11)
    vkick[7] = 3.3 if kicked else 0.0
    return {"vout": vout, "vptat": np.where(off, 0.0, point["vptat"]), "vkick": vkick}


def test_read_case_checks_the_final_point(tmp_path):
    nets = ["vdd", "xdut.mid"]
    write_case(tmp_path, "startup_0ma", nets)
    waves = stress.read_case(tmp_path, "startup_0ma", nets, 27)
    assert waves["xdut.mid"][-1] == 1 and waves["vdd"][-1] == 3.3 and waves["0"][-1] == 0
    write_case(tmp_path, "startup_0ma", nets, vout_end=0.5)
    with pytest.raises(BenchError, match="vout is 0.5"):
        stress.read_case(tmp_path, "startup_0ma", nets, 27)


def test_read_case_refuses_other_columns(tmp_path):
    write_case(tmp_path, "supply_0ma", ["xdut.mid"])
    with pytest.raises(BenchError, match="not the saved vectors"):
        stress.read_case(tmp_path, "supply_0ma", ["xdut.other"], 27)


def test_restart_case_needs_the_kick(tmp_path):
    write_case(tmp_path, "restart", ["xdut.mid"])
    with pytest.raises(BenchError, match="zero-current state"):
        stress.read_case(tmp_path, "restart", ["xdut.mid"], 27)


def test_enable_case_reads_when_it_powers_down_and_wakes(tmp_path):
    write_case(tmp_path, "enable_3v6", ["xdut.mid"], **enable_probes())
    waves = stress.read_case(tmp_path, "enable_3v6", ["xdut.mid"], 27)
    assert waves["vout"][4] == pytest.approx(0.01)


@pytest.mark.parametrize("probes, message", [
    (dict(powered_down=False), "never powered down"),
    (dict(kicked=False), "kick never fired"),
    (dict(vout_start=0.5), "row 1: vout is 0.5"),
])
def test_enable_case_refuses_a_run_that_missed_a_step(tmp_path, probes, message):
    write_case(tmp_path, "enable_2v7", ["xdut.mid"], **enable_probes(**probes))
    with pytest.raises(BenchError, match=message):
        stress.read_case(tmp_path, "enable_2v7", ["xdut.mid"], 27)


def npn_waves(vce):
    return {"c": np.array([0.0, vce]), "b": np.array([0.0, 0.7]), "e": np.zeros(2), "0": np.zeros(2)}


DEVICES = [("q1", "npn", {"c": "c", "b": "b", "e": "e", "bn": "0"}),
           ("m1", "hv_nmos", {"d": "c", "g": "b", "s": "0", "b": "0"}),
           ("m2", "hv_pmos", {"d": "c", "g": "b", "s": "0", "b": "0"})]


@pytest.mark.parametrize("enable_vce, other_vce", [(0.9, 1.3), (1.3, 0.9)])
def test_enable_figure_takes_only_the_enable_cases(enable_vce, other_vce):
    cases = [("startup_0ma", npn_waves(other_vce)), ("enable_3v6", npn_waves(enable_vce))]
    table, results = stress.summarise(DEVICES, iter(cases))
    assert results["npn_vce_enable_max_v"] == pytest.approx(enable_vce)
    assert results["npn_vce_max_v"] == pytest.approx(max(enable_vce, other_vce))
    assert table["q1"][1]["vce"][1] == ("enable_3v6" if enable_vce > other_vce else "startup_0ma")


def test_summary_needs_an_enable_case():
    with pytest.raises(BenchError, match="no case lets EN fall"):
        stress.summarise(DEVICES, iter([("startup_0ma", npn_waves(1.0))]))


def test_enable_cases_run_at_both_supply_ends():
    decks = stress.decks("header.spice", "cells.spice", Path("/root"), ["vdd"])
    assert set(stress.ENABLE_CASES) == {"enable_2v7", "enable_3v6"} <= decks.keys()
    assert "alterparam vdd = 2.7" in decks["enable_2v7"] and "alterparam vdd = 3.6" in decks["enable_3v6"]
    assert "VEN ENPIN 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 100u 0 100.001u {vdd})" in decks["enable_3v6"]
    assert "REN ENPIN EN 1k" in decks["enable_3v6"] and "REN VSUP EN 1k" in decks["startup_0ma"]


def test_per_device_table_puts_the_worst_first(tmp_path):
    table = {
        "n1": ("hv_nmos", {"vgs": (1.0, "a"), "vgd": (1.0, "a"), "vds": (1.0, "a")}),
        "n2": ("hv_nmos", {"vgs": (3.5, "b"), "vgd": (1.0, "a"), "vds": (1.0, "a")}),
    }
    stress.write_table(tmp_path / "devices.txt", table)
    lines = (tmp_path / "devices.txt").read_text().splitlines()
    assert lines[1].startswith("n2 hv_nmos 3.5000 b") and lines[2].startswith("n1 ")
