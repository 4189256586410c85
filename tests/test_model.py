import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benchdata import write_table
from cutrail import model
from cutrail.model import (core_resistors, crossing, fit_copies, fit_pass, fit_polynomial, fit_ptat, fit_relative_temperature,
                           fit_temperature, fit_trim, fit_vbe, model_trim, pass_current, read_model, stacked_vbe,
                           thermal_voltage, vout_error)
from cutrail.model_yield import MISMATCH, draw_samples, statistics
from cutrail.tables import BenchError, Table

REPOSITORY = Path(__file__).parents[1]
TEMPERATURES = np.unique(np.concatenate([np.linspace(27, -40, 11), np.linspace(27, 125, 15)]))


# Vbe law and PTAT voltage

def test_vbe_law_recovered_from_two_currents():
    law = {"nf": 1.0265, "tnf": 1.55e-4, "is": 2.6e-17, "ea": 1.056, "xis": 2.42}
    tempc = np.concatenate([TEMPERATURES, TEMPERATURES])
    current = np.concatenate([3.3e-6 * (TEMPERATURES + 273.15) / 300, 4.1e-6 * (TEMPERATURES + 273.15) / 300])
    stacked = stacked_vbe(tempc, current, law["nf"], law["tnf"], law["is"], law["ea"], law["xis"])
    assert 1.1 < stacked.min() < stacked.max() < 1.6

    fitted, residual = fit_vbe(tempc, current, stacked)
    assert fitted["nf"] == pytest.approx(law["nf"], rel=1e-6)
    assert fitted["tnf"] == pytest.approx(law["tnf"], abs=1e-7)
    assert fitted["is"] == pytest.approx(law["is"], rel=1e-4)
    assert fitted["ea"] == pytest.approx(law["ea"], abs=1e-5)
    assert fitted["xis"] == pytest.approx(law["xis"], abs=1e-4)
    assert np.max(np.abs(residual)) < 1e-7


def test_vbe_law_needs_positive_currents():
    with pytest.raises(BenchError):
        fit_vbe(TEMPERATURES, -np.ones_like(TEMPERATURES) * 1e-6, np.ones_like(TEMPERATURES))


def test_ptat_emission_coefficient_slope_and_series_resistance():
    tempc = np.concatenate([TEMPERATURES, TEMPERATURES])
    current = np.concatenate([3.3e-6 * (TEMPERATURES + 273.15) / 300, 4.1e-6 * (TEMPERATURES + 273.15) / 300])
    vptat = 2 * 1.0231 * (1 + 1.68e-4 * (tempc - 27)) * thermal_voltage(tempc) * math.log(8) + 40 * current
    fitted, residual = fit_ptat(tempc, current, vptat)
    assert fitted["ptat_nf"] == pytest.approx(1.0231, rel=1e-9)
    assert fitted["ptat_tnf"] == pytest.approx(1.68e-4, rel=1e-6)
    assert fitted["ptat_resistance"] == pytest.approx(40, rel=1e-6)
    assert np.max(np.abs(residual)) < 1e-12


# resistors and copies

def test_trim_conductances_per_bit():
    codes = np.arange(32)
    steps = [3.9e-7, 7.7e-7, 1.54e-6, 3.09e-6, 6.17e-6]
    conductance = 3.03e-5 + sum(((codes >> bit) & 1) * step for bit, step in enumerate(steps))
    fitted, residual = fit_trim(codes, conductance)
    assert fitted["r1_base"] == pytest.approx(3.03e-5, rel=1e-9)
    for bit, step in enumerate(steps):
        assert fitted[f"r1_bit{bit}"] == pytest.approx(step, rel=1e-7)


def test_temperature_coefficients_of_a_resistor():
    resistance = 179e3 * (1 + 1.7e-4 * (TEMPERATURES - 27) + 4e-7 * (TEMPERATURES - 27) ** 2)
    (level, tc1, tc2), _ = fit_temperature(TEMPERATURES, resistance)
    assert level == pytest.approx(179e3, rel=1e-9)
    assert tc1 == pytest.approx(1.7e-4, rel=1e-7)
    assert tc2 == pytest.approx(4e-7, rel=1e-6)


def test_shared_temperature_coefficients_of_two_codes():
    tempc = np.concatenate([TEMPERATURES, TEMPERATURES])
    codes = np.repeat([8.0, 24.0], TEMPERATURES.size)
    levels = np.where(codes == 8, 30e3, 25e3)
    offset = tempc - 27
    (tc1, tc2), _ = fit_relative_temperature(tempc, levels * (1 - 2e-4 * offset + 3e-7 * offset ** 2), codes)
    assert tc1 == pytest.approx(-2e-4, rel=1e-7)
    assert tc2 == pytest.approx(3e-7, rel=1e-6)


def test_copy_ratios_and_leakage_into_r3():
    tempc = np.concatenate([TEMPERATURES, TEMPERATURES])
    ptat = np.concatenate([np.full(TEMPERATURES.size, 3.3e-6), np.full(TEMPERATURES.size, 4.1e-6)]) * (tempc + 273.15) / 300
    ctat = 7.6e-6 - 1.5e-8 * (tempc - 27)
    leakage = 3e-14 * model.junction_leakage(tempc)
    fitted, _ = fit_copies(tempc, ptat, ctat, 1.002 * ptat + 0.997 * ctat + leakage)
    assert fitted["ptat_copy"] == pytest.approx(1.002, rel=1e-9)
    assert fitted["ctat_copy"] == pytest.approx(0.997, rel=1e-9)
    assert fitted["summed_leakage"] == pytest.approx(3e-14, rel=1e-5)

    # the leakage doubles about every 9 K near 125 C
    assert 1.5e-9 < 3e-14 * model.junction_leakage(125.0) < 3e-9


def test_too_few_points_for_a_fit():
    with pytest.raises(BenchError):
        fit_temperature([27, 50], [1.0, 1.1])


# amplifiers

def test_offset_and_gain_at_the_operating_point():
    inputs = np.linspace(0.596, 0.604, 801)
    outputs = np.clip(2.75 + 2900 * (inputs - 0.6 - 16e-6), 0, 3.3)
    where, gain = crossing(inputs, outputs, 2.75)
    assert where - 0.6 == pytest.approx(16e-6, abs=1e-9)
    assert gain == pytest.approx(2900, rel=1e-6)

    # an inverting output gives a negative gain and the same offset
    where, gain = crossing(inputs, 5.5 - outputs, 2.75)
    assert where - 0.6 == pytest.approx(16e-6, abs=1e-9)
    assert gain == pytest.approx(-2900, rel=1e-6)


def test_offset_needs_one_crossing():
    inputs = np.linspace(0.59, 0.61, 21)
    with pytest.raises(BenchError):
        crossing(inputs, np.full(21, 3.3), 2.75)
    with pytest.raises(BenchError):
        crossing(inputs, 2.75 + np.cos(inputs * 2000), 2.75)
    with pytest.raises(BenchError):
        crossing(inputs[::-1], inputs, 0.6)


def test_offset_polynomial_in_temperature():
    offsets = 9.6e-6 + 2.4e-7 * (TEMPERATURES - 27) + 4.6e-9 * (TEMPERATURES - 27) ** 2
    coefficients, _ = fit_polynomial(TEMPERATURES, offsets)
    assert coefficients == pytest.approx([9.6e-6, 2.4e-7, 4.6e-9], rel=1e-6)


def test_error_amplifier_from_its_sweeps(tmp_path):
    conditions = {}
    for temperature in model.BLOCK_TEMPERATURES:
        for load, gate, offset in ((0, 2.75, 16e-6), (5e-3, 2.35, -58e-6)):
            conditions[(temperature, load)] = {"vref": 0.6, "vgate": gate, "ibias": 4e-6, "replica": 19e-6 if load else 0.2e-6}
            gain = 2900 if load == 0 else 2000
            inputs = np.linspace(0.596, 0.604, 801)
            write_table(tmp_path / model.ea_name("open", temperature, load),
                        {"input": inputs, "output": np.clip(gate + gain * (inputs - 0.6 - offset), 0, 3.3)})
            write_table(tmp_path / model.ea_name("held", temperature, load), {"input": inputs, "current": -18e-6 * (inputs - 0.6)})
    parameters, _, measured = model.fit_error_amplifier(tmp_path, conditions)
    assert parameters["ea_gain"] == pytest.approx(2900, rel=1e-6)
    assert parameters["ea_gm"] == pytest.approx(18e-6, rel=1e-6)
    assert parameters["ea_gate"] == pytest.approx(2.75)
    assert parameters["ea_offset0"] == pytest.approx(16e-6, abs=1e-9)

    # at 5 mA the gate sits 0.4 V lower, which the model's gain term gives back
    assert parameters["ea_offset5"] == pytest.approx(-58e-6 + 0.4 / 2900, abs=1e-9)
    assert parameters["ea_offset5_tc1"] == pytest.approx(0, abs=1e-12)


def test_error_amplifier_sweep_missing(tmp_path):
    conditions = {(temperature, load): {"vref": 0.6, "vgate": 2.75, "ibias": 4e-6, "replica": 1e-6}
                  for temperature in model.BLOCK_TEMPERATURES for load in model.LOADS}
    with pytest.raises(BenchError, match="missing"):
        model.fit_error_amplifier(tmp_path, conditions)


# pass device

def test_pass_device_law_recovered():
    law = {"k": 0.036, "vth": 0.58, "vth_tc": -1.1e-3, "n": 1.39, "mobility": 0.83}
    vsg = np.tile(np.linspace(0.5, 1.4, 40), 3)
    tempc = np.repeat([-40.0, 27.0, 125.0], 40)
    current = pass_current(vsg, 2.1, tempc, law["k"], law["vth"], law["vth_tc"], law["n"], law["mobility"], 0.02)
    fitted, residual = fit_pass(vsg, 2.1, tempc, current, 0.02)
    for name, value in law.items():
        assert fitted[f"pass_{name}"] == pytest.approx(value, rel=1e-4, abs=1e-7)
    assert np.max(np.abs(residual)) < 1e-6


# comparison and the model's trim

def test_vout_error_picks_the_worst_in_both_orders():
    transistors = {(27.0, 0.0): 1.2000, (125.0, 0.0): 1.2010, (-40.0, 0.005): 1.1990}
    model_points = {(27.0, 0.0): 1.2001, (125.0, 0.0): 1.2004, (-40.0, 0.005): 1.2003}
    assert vout_error(model_points, transistors) == pytest.approx(1.3)
    assert vout_error(transistors, model_points) == pytest.approx(1.3)
    below = {**model_points, (-40.0, 0.005): 1.1960}
    assert vout_error(below, transistors) == pytest.approx(3.0)


def test_vout_error_needs_the_same_points():
    with pytest.raises(BenchError):
        vout_error({(27.0, 0.0): 1.2}, {(27.0, 0.0): 1.2, (125.0, 0.0): 1.2})
    with pytest.raises(BenchError):
        vout_error({}, {})


def model_points(vout_at_code):
    tempc = np.array([-40.0, 27.0, 125.0])
    return {(code, load): Table("model", ("tempc", "vout"), np.column_stack([tempc, np.full(3, vout_at_code(code))]))
            for code in range(32) for load in model.LOADS}


def test_model_trim_keeps_the_nearest_of_three():
    # code 16 reads 1.1883 V, the table gives code 19, and code 18 lands nearer 1.200 V
    assert model_trim(model_points(lambda code: 1.1883 + 0.0045 * (code - 16) + (0.001 if code == 19 else 0))) == 18
    assert model_trim(model_points(lambda code: 1.2 + 0.0047 * (code - 16))) == 16


# netlist and files

CORE = """* extracted
.subckt bgr_core VDD VSS GP GC VCP A B C SUMMED PTAT IBIAS DRIVE0 DRIVE1 DRIVE2 DRIVE3 DRIVE4
X6 PTAT tap4 VSS rppd l=31.2u w=0.5u b=9
X19 VSS PTAT VSS rppd l=29.71u w=1u b=6
X31 tap2 VSS VSS rppd l=28.74u w=0.5u b=5
X60 SUMMED VSS VSS rppd l=32.27u w=1u b=5
X66 VSS C VSS rppd l=30.45u w=1u
+ b=21
X8 s7 VDD VSS rppd l=25.01u w=1u b=2
.ends
"""


def test_core_resistors_found_by_their_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    groups = core_resistors(netlist)
    assert groups == {"ir1": [("x6", -1), ("x19", 1)], "ir2": [("x66", 1)], "ir3": [("x60", -1)]}
    expressions, saved = model.current_probes(groups)
    assert expressions["ir2"] == "1 * @n.xdut.xbgr.xcore.x66.nr1[ibody]"
    assert len(saved) == 4


def test_core_resistors_missing(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        core_resistors(tmp_path / "absent.spice")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.replace("X66 VSS C", "X66 VSS D"))
    with pytest.raises(BenchError, match="R2"):
        core_resistors(netlist)


def test_model_sweep_garbled(tmp_path):
    for side, stop, steps in model.SIDES:
        tempc = np.linspace(27, stop, steps + 1)
        columns = {"temp-sweep": tempc}
        for code in model.CODES:
            columns.update({f"vout{code}_0": np.full(tempc.size, 1.2), f"vref{code}_0": np.full(tempc.size, 0.6),
                            f"vptat{code}_0": 0.1095 * (tempc + 273.15) / 300.15})
        write_table(tmp_path / model.model_sweep_name(side), columns)
    points = read_model(tmp_path, loads=(0,))
    assert len(points[(31, 0)]) == 25

    path = tmp_path / model.model_sweep_name("hot")
    path.write_text(path.read_text().replace("1.200000000000e+00", "nan", 1))
    with pytest.raises(BenchError):
        read_model(tmp_path, loads=(0,))
    path.unlink()
    with pytest.raises(BenchError, match="missing"):
        read_model(tmp_path, loads=(0,))


# yield statistics

SIGMAS = {name: 0.0 for name in MISMATCH} | {"area_error": 0.02, "ptat_offset": 0.7e-3, "r2_error": 1e-3}


def test_samples_follow_their_sigmas_with_a_fixed_seed():
    samples = draw_samples(SIGMAS, 20000)
    assert set(samples) == set(MISMATCH)
    assert np.std(samples["area_error"]) == pytest.approx(0.02, rel=0.03)
    assert np.std(samples["ptat_offset"]) == pytest.approx(0.7e-3, rel=0.03)
    assert np.all(samples["ea_offset_5ma"] == 0)
    assert np.array_equal(draw_samples(SIGMAS, 100)["r2_error"], draw_samples(SIGMAS, 100)["r2_error"])


def test_error_amplifier_offsets_share_their_devices():
    # two devices, one moving the same way at both loads, the other the opposite way
    shared = [(1e-3, 1e-3), (0.5e-3, -0.5e-3)]
    sigmas = SIGMAS | {"ea_offset_0ma": np.hypot(1e-3, 0.5e-3), "ea_offset_5ma": np.hypot(1e-3, 0.5e-3)}
    samples = draw_samples(sigmas, 40000, shared=shared)
    assert np.std(samples["ea_offset_0ma"]) == pytest.approx(sigmas["ea_offset_0ma"], rel=0.03)
    assert np.std(samples["ea_offset_5ma"]) == pytest.approx(sigmas["ea_offset_5ma"], rel=0.03)

    # what a no-load trim leaves at 5 mA is the second device's change, twice its share
    change = samples["ea_offset_5ma"] - samples["ea_offset_0ma"]
    assert np.std(change) == pytest.approx(1e-3, rel=0.03)
    assert np.corrcoef(samples["ea_offset_0ma"], samples["ea_offset_5ma"])[0, 1] == pytest.approx(0.6, abs=0.03)


def test_shared_offsets_must_match_their_sigmas():
    with pytest.raises(BenchError, match="add up"):
        draw_samples(SIGMAS | {"ea_offset_0ma": 1e-3, "ea_offset_5ma": 1e-3}, 10, shared=[(0.5e-3, 1e-3)])
    with pytest.raises(BenchError, match="pairs"):
        draw_samples(SIGMAS, 10, shared=[(1e-3,)])


def test_samples_need_every_sigma():
    with pytest.raises(BenchError, match="missing"):
        draw_samples({name: 0.01 for name in MISMATCH[1:]}, 10)
    with pytest.raises(BenchError, match="unknown"):
        draw_samples(SIGMAS | {"r4_error": 0.01}, 10)
    with pytest.raises(BenchError):
        draw_samples(SIGMAS | {"r2_error": -0.01}, 10)


def test_statistics_of_highest_and_lowest():
    highest = np.array([1.203, 1.205, 1.201, 1.207])
    lowest = np.array([1.197, 1.190, 1.199, 1.198])
    found = statistics(highest, lowest)
    assert found["highest_mean_v"] == pytest.approx(1.204)
    assert found["highest_sigma_v"] == pytest.approx(np.std(highest, ddof=1))
    assert found["highest_plus_3sigma_v"] == pytest.approx(1.204 + 3 * np.std(highest, ddof=1))
    assert found["lowest_minus_3sigma_v"] == pytest.approx(1.196 - 3 * np.std(lowest, ddof=1))

    # sample 1 misses by 10 mV low, sample 3 by 7 mV high
    assert found["worst_sample"] == 1
    assert found["worst_error_pct"] == pytest.approx(10 / 12)
    swapped = statistics(2.4 - lowest, 2.4 - highest)
    assert swapped["worst_sample"] == 1
    assert found["outside_limit"] == 0


def test_statistics_count_samples_outside_the_band():
    # 32 mV high, 29 mV low, 31 mV low and inside
    found = statistics([1.232, 1.200, 1.202, 1.205], [1.195, 1.171, 1.169, 1.198])
    assert found["outside_limit"] == 2
    assert found["worst_sample"] == 0


def test_statistics_refuse_crossed_or_short_input():
    with pytest.raises(BenchError):
        statistics([1.19, 1.20], [1.20, 1.19])
    with pytest.raises(BenchError):
        statistics([1.2], [1.2])
    with pytest.raises(BenchError):
        statistics([1.2, np.nan], [1.2, 1.2])


# the compiled model at a known point

def reference(parameters, tempc, code):
    """VREF from the model's equations, for the compiled model to meet."""
    offset = tempc - 27
    vt = thermal_voltage(tempc)
    conductance = (parameters["r1_base"] + sum(((code >> bit) & 1) * parameters[f"r1_bit{bit}"] for bit in range(5)))
    vptat = 2 * parameters["ptat_nf"] * vt * math.log(8) + parameters["ptat_bias"]
    iptat = vptat * conductance
    va = stacked_vbe(tempc, iptat, parameters["nf"], 0, parameters["is"], parameters["ea"], parameters["xis"])
    ictat = (va + parameters["ctat_bias"]) / parameters["r2"]
    return float(parameters["r3"] * (iptat + ictat)), offset


def test_compiled_model_at_a_known_point(tmp_path):
    parameters = {"ptat_nf": 1.0246, "ptat_bias": 10e-6, "nf": 1.0265, "is": 2.6e-17, "ea": 1.056, "xis": 2.42, "ctat_bias": 6e-6,
                  "r1_base": 3.03e-5, "r1_bit0": 3.9e-7, "r1_bit1": 7.7e-7, "r1_bit2": 1.54e-6, "r1_bit3": 3.09e-6,
                  "r1_bit4": 6.17e-6, "r2": 179e3, "r3": 51.4e3, "ea_gain": 1e6, "ea_offset0": 0.5e-3, "ea_offset5": 0.5e-3}
    library = model.compile_model(REPOSITORY, tmp_path)
    deck = "\n".join([
        "* model at a known point",
        model.model_card(parameters),
        "VDD VDD 0 DC 3.3",
        "NDUT VDD 0 OUT VDD 0 0 0 VDD fitted",
        "RLOAD OUT 0 240",
        ".control",
        f"pre_osdi {library}",
        "set numdgt=12",
        "op",
        "print v(out) @ndut[vref]",
        ".endc",
        ".end",
    ])
    (tmp_path / "known.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    values = dict(line.replace(" ", "").split("=") for line in done.stdout.splitlines() if line.strip().startswith(("v(out)", "@ndut")))
    vref, _ = reference(parameters, 27.0, 17)
    assert 0.55 < vref < 0.65
    assert float(values["@ndut[vref]"]) == pytest.approx(vref, abs=1e-9)

    # gain two from the divider, and the offset added at the input
    assert float(values["v(out)"]) == pytest.approx(2 * (vref + 0.5e-3), abs=2e-5)


def test_compiled_model_starts_on_a_supply_ramp(tmp_path):
    # the tt fit's loop, so that the gate slews and stops at the rails as in a real start-up
    parameters = {"ea_gain": 2900, "ea_gm": 1.8e-5, "ea_gate": 2.75, "pass_k": 0.036, "pass_vth": 0.58, "pass_n": 1.39,
                  "pass_vth_tc": -1.1e-3, "pass_mobility": 0.83, "pass_lambda": 0.02}
    library = model.compile_model(REPOSITORY, tmp_path)
    deck = "\n".join([
        "* model on a supply ramp",
        model.model_card(parameters),
        "VSUP SUP 0 PWL(0 0 10u 3.3)",
        "RSUP SUP VDD 1",
        "NDUT VDD 0 OUT 0 0 0 0 VDD fitted",
        "CLOAD OUT 0 1n",
        ".control",
        f"pre_osdi {library}",
        "set numdgt=12",
        "tran 20n 40u",
        "meas tran peak max v(out)",
        "meas tran final find v(out) at=40u",
        "meas tran settled when v(out)=1.176 rise=1",
        ".endc",
        ".end",
    ])
    (tmp_path / "ramp.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {line.split("=")[0].strip(): float(line.split("=")[1].split()[0]) for line in done.stdout.splitlines()
              if line.strip().startswith(("peak", "final", "settled")) and "=" in line}

    # VOUT follows the reference's 1.2 V without overshoot, within a few microseconds of the ramp's end
    assert 1.15 < values["final"] < 1.25
    assert values["peak"] < values["final"] + 0.01
    assert 5e-6 < values["settled"] < 15e-6


def test_compiled_model_counts_the_area_error_once(tmp_path):
    library = model.compile_model(REPOSITORY, tmp_path)
    lines = ["* area error against the nominal stacks", model.model_card({"ptat_nf": 1.02}), "VDD VDD 0 DC 3.3"]
    for name, error in (("nominal", 0.0), ("area", 0.1), ("mirror", 0.01)):
        parameter = "ptat_mirror_error" if name == "mirror" else "area_error"
        lines += [f"N{name} VDD 0 OUT{name} VDD 0 0 0 VDD fitted {parameter}={error}", f"RLOAD{name} OUT{name} 0 240"]
    lines += [".control", f"pre_osdi {library}", "set numdgt=12", "op",
              "print @nnominal[vptat] @narea[vptat] @nmirror[vptat]", ".endc", ".end"]
    (tmp_path / "area.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "area.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {key.strip(): float(value) for key, value in
              (line.split("=") for line in done.stdout.splitlines() if line.strip().startswith("@n"))}
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19

    # the summed area error of both levels once, the current ratio at each level
    assert values["@narea[vptat]"] - values["@nnominal[vptat]"] == pytest.approx(1.02 * thermal * math.log(1.1), rel=1e-3)
    assert values["@nmirror[vptat]"] - values["@nnominal[vptat]"] == pytest.approx(2 * 1.02 * thermal * math.log(1.01), rel=1e-3)
