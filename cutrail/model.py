"""Verilog-A model of cutrail_ldo, fitted from block runs and held against the transistors.

At each corner the bandgap, its two amplifiers, the pass device and the error amplifier are
simulated as blocks, and every model parameter comes from one of those runs. The transistor
regulator is then trimmed as production trims it and swept over temperature at 3.3 V, and the
model runs at the same code over the same points. The whole regulator's VOUT never feeds the fit.
"""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from cutrail import measure, trim
from cutrail.bandgap import code_search
from cutrail.checks import BOLTZMANN, CHARGE, STACK_AREA_RATIO, VOUT_NOMINAL, VREF_NOMINAL, check_point
from cutrail.tables import BenchError, Table, read_table
from cutrail.trim import (CONTROL_START, SIDES, TRIM_SUPPLY, TRIM_TEMPERATURE, load_resistance, read_side, retried_points,
                          run_command, run_deck, sources, sweep)
from cutrail.trim_table import DEFAULT_CODE, nearest_code

MODEL_SOURCE = "model/cutrail_ldo.va"
MODEL_LIBRARY = "cutrail_ldo.osdi"
CELSIUS = 273.15
JUNCTION_GAP = 1.12
NOMINAL_KELVIN = TRIM_TEMPERATURE + CELSIUS
CODES = range(32)
SWEEP_CODES = (8, 24)
BLOCK_TEMPERATURES = (-40, -13.2, 13.6, 27, 55, 90, 125)
LOADS = (0, 5e-3)
FULL_LOAD = 5e-3
BANDGAP_OUTPUTS = (("vref", VREF_NOMINAL),)
LAMBDA_SWEEP = "model_pass_drop.dat"

# amplifier sweeps, each side of the operating point
AMPLIFIER_SPAN = 3e-3
AMPLIFIER_STEP = 5e-6
EA_SPAN = 4e-3
EA_STEP = 10e-6

# pass device sweep and the currents that its fit spans
GATE_LOW = 1.3
GATE_HIGH = 3.1
GATE_STEP = 5e-3
PASS_FIT_RANGE = (20e-6, 10e-3)
LAMBDA_GATE = 2.2
DROP_RANGE = (1.0, 1.4)

# The pass device's triode edge is never reached above 2.7 V of supply, so its scale is a design value.
PASS_SATURATION = 0.15

PARENT_CELLS = ("cells/bgr.spice",)
BANDGAP_NODESETS = "benches/nodeset_bandgap.spice"

BANDGAP_PROBES = {
    "vsup": "v(sup)",
    "vdd": "v(vdd)",
    "vref": "v(xdut.vref)",
    "vptat": "v(xdut.xbgr.ptat)",
    "vkick": "v(xdut.xbgr.kick)",
    "va": "v(xdut.xbgr.a)",
    "vb": "v(xdut.xbgr.b)",
    "vc": "v(xdut.xbgr.c)",
    "vsummed": "v(xdut.xbgr.summed)",
    "vgp": "v(xdut.xbgr.gp)",
    "vgc": "v(xdut.xbgr.gc)",
    "vibp": "v(xdut.xbgr.ibp)",
    "vibc": "v(xdut.xbgr.ibc)",
    "ibias": "i(v.xdut.vbias)",
}
CURRENTS = ("ir1", "ir2", "ir3")
SEARCH = "model_bandgap_search.dat"
CORE_PATH = "xdut.xbgr.xcore"


def bandgap_sweep_name(code, side):
    return f"model_bandgap_{code}_{side}.dat"


# resistors of the drawn core

def core_resistors(netlist):
    """The rppd instances of bgr_core that carry R1's, R2's and R3's currents, each as (name, sign).

    The sign turns the device's ibody into the current that leaves the named node, and the
    extraction renames the devices, so we find them by their nets.
    """
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    found = re.search(r"^\.subckt\s+bgr_core\b(.*?)^\.ends", path.read_text(errors="replace"), re.M | re.S | re.I)
    if not found:
        raise BenchError(f"{path}: no subcircuit bgr_core")
    body = re.sub(r"\n\+", " ", found[1])

    groups = {"ir1": [], "ir2": [], "ir3": []}
    wanted = {"ir1": ("ptat", None), "ir2": ("c", "vss"), "ir3": ("summed", "vss")}
    for line in body.splitlines():
        words = line.split()
        if len(words) < 5 or words[4].lower() != "rppd":
            continue
        name, first, second = words[0].lower(), words[1].lower(), words[2].lower()
        for current, (node, other) in wanted.items():
            if node not in (first, second) or (other is not None and {first, second} != {node, other}):
                continue
            # ibody runs from the second terminal to the first
            groups[current].append((name, -1 if first == node else 1))
    counts = {current: len(devices) for current, devices in groups.items()}
    if counts["ir1"] < 2 or counts["ir2"] != 1 or counts["ir3"] != 1:
        raise BenchError(f"{path}: bgr_core's resistors not found as R1's network, R2 and R3 ({counts})")
    return groups


def current_probes(groups):
    """ngspice expressions of the three core currents, and the device quantities that must be saved."""
    expressions, saved = {}, []
    for current, devices in groups.items():
        terms = []
        for name, sign in devices:
            quantity = f"@n.{CORE_PATH}.{name}.nr1[ibody]"
            saved.append(quantity)
            terms.append(f"{sign} * {quantity}")
        expressions[current] = " + ".join(terms)
    return expressions, saved


# block runs

def includes(header, netlist, root, cells, nodesets=()):
    return [f'.include "{header}"', f'.include "{netlist}"', *(f'.include "{Path(root, name)}"' for name in (*cells, *nodesets))]


def bandgap_deck(header, netlist, root, groups):
    """Every code at 27 C, then temperature sweeps at two codes, of the bandgap with its real neighbours."""
    expressions, saved = current_probes(groups)
    probes = {**BANDGAP_PROBES, **expressions}
    columns = ("code", "tempc", "supply", *probes)
    vectors = [probe for probe in BANDGAP_PROBES.values() if not probe.startswith("i(")]
    lines = [
        "* cutrail_ldo model fit, bandgap block run",
        *includes(header, netlist, root, PARENT_CELLS, (BANDGAP_NODESETS,)),
        ".nodeset v(xdut.xbgr.gp)={nodeset_gp} v(xdut.xbgr.gc)={nodeset_gc}",
        "",
        "* The bandgap with its real neighbours, and the error amplifier's IBIAS diode behind a meter.",
        ".subckt bandgap_alone VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN",
        "XBGR VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN ENABLE bgr",
        "VBIAS IBIAS DIODE 0",
        "XMNB DIODE DIODE VSS VSS sg13_hv_nmos w=8u l=10u ng=4",
        ".ends bandgap_alone",
        "",
        *sources(),
        "XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN bandgap_alone",
        "",
        "* the device currents exist only where they are saved",
        f".save {' '.join(vectors)} v(temperature) v(ramp) {' '.join(f'v(trim{bit})' for bit in range(5))}",
        f".save v.xdut.vbias#branch {' '.join(saved)}",
        "",
        *CONTROL_START,
        *code_search(columns, probes),
        "setplot $search",
        f"wrdata {SEARCH} {' '.join(columns)}",
        "",
        "* temperature sweeps at two codes",
    ]
    for code in SWEEP_CODES:
        lines.append(f"set code = {code}")
        for side, stop, steps in SIDES:
            lines += sweep(bandgap_sweep_name(code, side), probes, TRIM_SUPPLY, stop, steps)
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def read_bandgap(folder):
    """The search at 27 C and the sweeps at both codes, each point a running bandgap's."""
    folder = Path(folder)
    search = read_table(folder / SEARCH, ("code", "vptat", *CURRENTS))
    if not np.array_equal(search["code"], np.arange(len(CODES))):
        raise BenchError(f"{search.path}: the codes are not 0 to {len(CODES) - 1} in order")
    for index in range(len(search)):
        check_point(search, index, trimmed=False, outputs=BANDGAP_OUTPUTS)

    names = (*BANDGAP_PROBES, *CURRENTS)
    rows = []
    for code in SWEEP_CODES:
        points = {}
        for side, _, steps in SIDES:
            table = read_side(folder / bandgap_sweep_name(code, side), steps, TRIM_SUPPLY, code, {name: "" for name in names})
            for index in range(len(table)):
                row = table.row(index)
                points[round(row["tempc"], 6)] = [code, row["tempc"], *(row[name] for name in names)]
        rows += [points[key] for key in sorted(points)]
    table = Table(folder / bandgap_sweep_name("*", "*"), ("code", "tempc", *names), np.array(rows))
    for index in range(len(table)):
        check_point(table, index, trimmed=False, outputs=BANDGAP_OUTPUTS)
    if np.any(table["ir1"] <= 0) or np.any(table["ir2"] <= 0) or np.any(table["ir3"] <= 0):
        raise BenchError(f"{table.path}: a core current is not positive")
    return search, table


def at_temperature(table, temperature, name):
    """The mean of a column over the sweep codes at one temperature of the sweeps."""
    rows = np.abs(table["tempc"] - temperature) < 1e-6
    if np.count_nonzero(rows) != len(SWEEP_CODES):
        raise BenchError(f"{table.path}: not one point per code at {temperature:g} C")
    return float(np.mean(table[name][rows]))


def amplifier_name(instance, temperature):
    return f"model_{instance}_{temperature:g}.dat"


def pass_name(temperature):
    return f"model_pass_{temperature:g}.dat"


def divider_name(temperature):
    return f"model_divider_{temperature:g}.dat"



def blocks_deck(header, netlist, root, bandgap):
    """The bandgap's two amplifiers, the pass device and the divider, each alone.

    Each amplifier sees sources at the node values of the bandgap run, averaged over its two
    codes, and its output is open as it is at DC in the core. The pass device drives a source
    at 1.2 V, and its replica feeds a copy of the sense diode of ldo_ea.
    """
    lines = [
        "* cutrail_ldo model fit, amplifier and pass device block runs",
        *includes(header, netlist, root, ()),
        "",
        "* bandgap amplifiers, inputs and bias at their nodes in the core",
        "VAMP AMPSUPPLY 0 DC 3.3",
        "XPTAT AMPSUPPLY 0 PTATINP PTATINN PTATOUT PTATBIAS PTATFIRST bgr_amp",
        "VPTATINP PTATINP 0 DC 1.3",
        "VPTATINN PTATINN 0 DC 1.3",
        "VPTATBIAS PTATBIAS 0 DC 0.8",
        "XCTAT AMPSUPPLY 0 CTATINP CTATINN CTATOUT CTATBIAS CTATFIRST bgr_amp",
        "VCTATINP CTATINP 0 DC 1.3",
        "VCTATINN CTATINN 0 DC 1.3",
        "VCTATBIAS CTATBIAS 0 DC 0.8",
        "",
        "* pass device, VOUT held by a source, and its replica into a copy of ldo_ea's sense diode behind a meter",
        "VPASS PASSSUPPLY 0 DC 3.3",
        "XPASS PASSSUPPLY 0 GATE OUTPUT FEEDBACK SENSE ldo_pass",
        "VGATE GATE 0 DC 2.5",
        "VHOLD OUTPUT 0 DC 1.2",
        "VSENSE SENSE DIODE 0",
        "XMNS DIODE DIODE 0 0 sg13_hv_nmos w=20u l=5u ng=4",
        "",
        *CONTROL_START,
    ]
    for temperature in BLOCK_TEMPERATURES:
        va = at_temperature(bandgap, temperature, "va")
        lines += [
            f"* {temperature:g} C",
            f"option temp={temperature}",
            f"alter vptatinn dc = {va:.9g}",
            f"alter vptatinp dc = {va:.9g}",
            f"alter vptatbias dc = {at_temperature(bandgap, temperature, 'vibp'):.9g}",
            f"alter vctatinn dc = {va:.9g}",
            f"alter vctatinp dc = {va:.9g}",
            f"alter vctatbias dc = {at_temperature(bandgap, temperature, 'vibc'):.9g}",
            "alter vgate dc = 3.3",
            "alter vhold dc = 1.2",
            f"dc vptatinp {va - AMPLIFIER_SPAN:.9g} {va + AMPLIFIER_SPAN:.9g} {AMPLIFIER_STEP:.9g}",
            "let input = v(ptatinp)",
            "let output = v(ptatout)",
            f"wrdata {amplifier_name('ptat', temperature)} input output",
            f"dc vctatinp {va - AMPLIFIER_SPAN:.9g} {va + AMPLIFIER_SPAN:.9g} {AMPLIFIER_STEP:.9g}",
            "let input = v(ctatinp)",
            "let output = v(ctatout)",
            f"wrdata {amplifier_name('ctat', temperature)} input output",
            "",
            "* divider with the pass device off",
            "dc vhold 1.1 1.3 0.01",
            "let vout = v(output)",
            "let vfb = v(feedback)",
            "let iport = i(vhold)",
            f"wrdata {divider_name(temperature)} vout vfb iport",
            "",
            "* pass device against its gate",
            f"dc vgate {GATE_LOW} {GATE_HIGH + GATE_STEP / 2:.9g} {GATE_STEP}",
            "let vgate = v(gate)",
            "let iport = i(vhold)",
            "let replica = i(vsense)",
            f"wrdata {pass_name(temperature)} vgate iport replica",
            "",
        ]
    lines += [
        "* pass device against its drain at 27 C",
        f"option temp={TRIM_TEMPERATURE}",
        f"alter vgate dc = {LAMBDA_GATE}",
        f"dc vhold {DROP_RANGE[0]} {DROP_RANGE[1] + 0.005} 0.01",
        "let vout = v(output)",
        "let iport = i(vhold)",
        f"wrdata {LAMBDA_SWEEP} vout iport",
    ]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def ea_name(kind, temperature, load):
    return f"model_ea_{kind}_{temperature:g}_{load * 1e3:g}ma.dat"


def ea_deck(header, netlist, root, conditions):
    """ldo_ea alone at each temperature and load, its bias and sense currents from the other runs.

    conditions maps (temperature, load) to the reference, IBIAS, the sense current and the gate
    voltage that the pass device needs at that load. One copy's output is open, for the offset and
    gain, and another's is held at that gate voltage, for the transconductance.
    """
    lines = [
        "* cutrail_ldo model fit, error amplifier block run",
        *includes(header, netlist, root, ()),
        "",
        "* ldo_ea alone, with sources at the reference, bias, sense current and VOUT that it sees in the regulator",
        "VSUPPLY SUPPLY 0 DC 3.3",
        "XOPEN SUPPLY 0 OPENINP REFERENCE OPENOUT OUTPUT BIAS1 SENSE1 ENABLE ldo_ea",
        "XHELD SUPPLY 0 HELDINP REFERENCE HELDOUT OUTPUT BIAS2 SENSE2 ENABLE ldo_ea",
        "RENABLE SUPPLY ENABLE 1k",
        "VREFERENCE REFERENCE 0 DC 0.6",
        "VOPENINP OPENINP 0 DC 0.6",
        "VHELDINP HELDINP 0 DC 0.6",
        "VHELDOUT HELDOUT 0 DC 2.5",
        "VOUTPUT OUTPUT 0 DC 1.2",
        "IBIAS1 0 BIAS1 DC 4u",
        "IBIAS2 0 BIAS2 DC 4u",
        "ISENSE1 0 SENSE1 DC 1u",
        "ISENSE2 0 SENSE2 DC 1u",
        "",
        *CONTROL_START,
    ]
    for (temperature, load), point in sorted(conditions.items()):
        reference = point["vref"]
        lines += [
            f"* {temperature:g} C, {load * 1e3:g} mA",
            f"option temp={temperature}",
            f"alter vreference dc = {reference:.9g}",
            f"alter vopeninp dc = {reference:.9g}",
            f"alter vheldinp dc = {reference:.9g}",
            f"alter vheldout dc = {point['vgate']:.9g}",
            f"alter ibias1 dc = {point['ibias']:.9g}",
            f"alter ibias2 dc = {point['ibias']:.9g}",
            f"alter isense1 dc = {point['replica']:.9g}",
            f"alter isense2 dc = {point['replica']:.9g}",
            f"dc vopeninp {reference - EA_SPAN:.9g} {reference + EA_SPAN:.9g} {EA_STEP:.9g}",
            "let input = v(openinp)",
            "let output = v(openout)",
            f"wrdata {ea_name('open', temperature, load)} input output",
            f"dc vheldinp {reference - EA_SPAN:.9g} {reference + EA_SPAN:.9g} {EA_STEP:.9g}",
            "let input = v(heldinp)",
            "let current = i(vheldout)",
            f"wrdata {ea_name('held', temperature, load)} input current",
            "",
        ]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


# fit functions

def thermal_voltage(tempc):
    return BOLTZMANN * (np.asarray(tempc, dtype=float) + CELSIUS) / CHARGE


def _least_squares(basis, values, what):
    basis, values = np.asarray(basis, dtype=float), np.asarray(values, dtype=float)
    if basis.ndim != 2 or basis.shape[0] != values.size or values.size < basis.shape[1]:
        raise BenchError(f"{what}: {values.size} points for {basis.shape[-1]} unknowns")
    if not np.all(np.isfinite(basis)) or not np.all(np.isfinite(values)):
        raise BenchError(f"{what}: a point is not finite")
    # columns of equal norm, so that currents and leakage laws of very different size solve alike
    norms = np.linalg.norm(basis, axis=0)
    if np.any(norms == 0):
        raise BenchError(f"{what}: the points do not fix every unknown")
    solution, _, rank, _ = np.linalg.lstsq(basis / norms, values, rcond=None)
    if rank < basis.shape[1]:
        raise BenchError(f"{what}: the points do not fix every unknown")
    solution = solution / norms
    return solution, values - basis @ solution


def fit_ptat(tempc, current, vptat):
    """The PTAT voltage 2·NF·(1 + TNF·dT)·VT·ln 8 + RS·I with the amplifier's offset removed, its NF, TNF and RS.

    RS is the difference of the two stacks' series resistance, which the currents of two codes separate.
    """
    tempc = np.asarray(tempc, dtype=float)
    unit = 2 * math.log(STACK_AREA_RATIO) * thermal_voltage(tempc)
    basis = np.column_stack([unit, unit * (tempc - TRIM_TEMPERATURE), current])
    (slope, tilt, resistance), residual = _least_squares(basis, vptat, "PTAT fit")
    return {"ptat_nf": float(slope), "ptat_tnf": float(tilt / slope), "ptat_resistance": float(resistance)}, residual


def _vbe_basis(tempc, current, tnf):
    vt = thermal_voltage(tempc)
    ratio = (tempc + CELSIUS) / NOMINAL_KELVIN
    tilt = 1 + tnf * (tempc - TRIM_TEMPERATURE)
    return np.column_stack([tilt * np.log(current), -tilt, -tilt * np.log(ratio), tilt * (1 - ratio) / vt]), 2 * vt


def fit_vbe(tempc, current, stacked):
    """NF, TNF, IS, EA and XIS of the stacked Vbe law from two levels' voltage at known currents.

    Each level follows NF(T)·VT·ln(I/IS(T)), with NF(T) = NF·(1 + TNF·dT) and
    IS(T) = IS·((T/TNOM)^XIS·exp(-EA·(1 - T/TNOM)/VT))^(1/NF). For a given TNF the law is linear
    in NF, NF·ln IS, XIS and EA, so we search TNF alone and solve the rest. The currents must
    differ at each temperature, or NF is not fixed.
    """
    tempc, current, stacked = (np.asarray(array, dtype=float) for array in (tempc, current, stacked))
    if np.any(current <= 0):
        raise BenchError("Vbe fit: a current is not positive")

    def solve(tnf):
        basis, scale = _vbe_basis(tempc, current, tnf)
        solution, residual = _least_squares(basis, stacked / scale, "Vbe fit")
        return float(np.sum((residual * scale) ** 2)), solution, residual * scale

    # coarse grid, then narrower ones around the best
    centre, width = 0.0, 2e-3
    for _ in range(5):
        trials = np.linspace(centre - width, centre + width, 41)
        centre = float(min(trials, key=lambda tnf: solve(tnf)[0]))
        width /= 10
    _, (nf, scaled_is, xis, ea), residual = solve(centre)
    if nf <= 0:
        raise BenchError("Vbe fit: NF is not positive")
    return {"nf": float(nf), "tnf": centre, "is": float(math.exp(scaled_is / nf)), "ea": float(ea), "xis": float(xis)}, residual


def stacked_vbe(tempc, current, nf, tnf, saturation, ea, xis):
    """Two levels of the Vbe law, as the Verilog-A model computes them."""
    tempc = np.asarray(tempc, dtype=float)
    vt = thermal_voltage(tempc)
    ratio = (tempc + CELSIUS) / NOMINAL_KELVIN
    law = saturation * (ratio ** xis * np.exp(-ea * (1 - ratio) / vt)) ** (1 / nf)
    return 2 * nf * (1 + tnf * (tempc - TRIM_TEMPERATURE)) * vt * np.log(np.asarray(current, dtype=float) / law)


def code_bits(codes):
    codes = np.asarray(codes, dtype=int)
    return np.column_stack([(codes >> bit) & 1 for bit in range(5)])


def fit_trim(codes, conductance):
    """R1's conductance at code 0 and the conductance that each bit adds."""
    codes = np.asarray(codes)
    basis = np.column_stack([np.ones(codes.size), code_bits(codes)])
    solution, residual = _least_squares(basis, conductance, "trim fit")
    return {"r1_base": float(solution[0]), **{f"r1_bit{bit}": float(solution[bit + 1]) for bit in range(5)}}, residual


def fit_temperature(tempc, values):
    """Value at 27 C and the first- and second-order coefficients of value(1 + tc1·dT + tc2·dT²)."""
    offset = np.asarray(tempc, dtype=float) - TRIM_TEMPERATURE
    (level, slope, bend), residual = _least_squares(np.column_stack([np.ones_like(offset), offset, offset ** 2]), values,
                                                    "temperature fit")
    if level == 0:
        raise BenchError("temperature fit: the value at 27 C is zero")
    return (float(level), float(slope / level), float(bend / level)), residual


def fit_relative_temperature(tempc, values, groups):
    """The coefficients of (1 + tc1·dT + tc2·dT²) shared by several groups, each against its own value at 27 C."""
    tempc, values, groups = (np.asarray(array, dtype=float) for array in (tempc, values, groups))
    relative = np.empty_like(values)
    for group in set(groups.tolist()):
        members = groups == group
        at_trim = members & (np.abs(tempc - TRIM_TEMPERATURE) < 1e-6)
        if np.count_nonzero(at_trim) != 1:
            raise BenchError(f"temperature fit: not one point at {TRIM_TEMPERATURE} C in group {group:g}")
        relative[members] = values[members] / values[at_trim][0]
    offset = tempc - TRIM_TEMPERATURE
    (tc1, tc2), residual = _least_squares(np.column_stack([offset, offset ** 2]), relative - 1, "temperature fit")
    return (float(tc1), float(tc2)), residual


def junction_leakage(tempc):
    """A silicon junction's saturation current against temperature, 1 at 27 C, as the model has it."""
    tempc = np.asarray(tempc, dtype=float)
    ratio = (tempc + CELSIUS) / NOMINAL_KELVIN
    return ratio ** 3 * np.exp(-JUNCTION_GAP * (1 - ratio) / thermal_voltage(tempc))


def fit_copies(tempc, ptat, ctat, summed):
    """The mirror ratios that copy the PTAT and CTAT currents into R3, and the junction leakage into it at 27 C."""
    basis = np.column_stack([ptat, ctat, junction_leakage(tempc)])
    (ptat_copy, ctat_copy, leakage), residual = _least_squares(basis, summed, "copy fit")
    return {"ptat_copy": float(ptat_copy), "ctat_copy": float(ctat_copy), "summed_leakage": float(leakage)}, residual


def crossing(inputs, outputs, level):
    """The input at which the output crosses level, and the output's slope there."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.size < 3 or inputs.size != outputs.size or np.any(np.diff(inputs) <= 0):
        raise BenchError("the sweep does not rise")
    above = outputs - level
    changes = np.flatnonzero(np.sign(above[:-1]) != np.sign(above[1:]))
    if changes.size != 1:
        raise BenchError(f"the output crosses {level:.6g} {changes.size} times")
    k = int(changes[0])
    slope = (outputs[k + 1] - outputs[k]) / (inputs[k + 1] - inputs[k])
    return float(inputs[k] - above[k] / slope), float(slope)


def fit_polynomial(tempc, values, degree=2):
    """Coefficients of a polynomial in dT from 27 C, lowest order first."""
    offset = np.asarray(tempc, dtype=float) - TRIM_TEMPERATURE
    solution, residual = _least_squares(np.column_stack([offset ** power for power in range(degree + 1)]), values,
                                        "polynomial fit")
    return [float(value) for value in solution], residual


def pass_current(vsg, vsd, tempc, k, vth, vth_tc, n, mobility, lam, saturation=PASS_SATURATION):
    """The pass device's current as the Verilog-A model computes it."""
    tempc = np.asarray(tempc, dtype=float)
    scale = 2 * n * thermal_voltage(tempc)
    overdrive = np.asarray(vsg, dtype=float) - (vth + vth_tc * (tempc - TRIM_TEMPERATURE))
    drive = scale * np.logaddexp(0, overdrive / scale)
    return (k * ((tempc + CELSIUS) / NOMINAL_KELVIN) ** (-mobility) * drive ** 2
            * (1 + lam * np.asarray(vsd, dtype=float)) * np.tanh(np.asarray(vsd, dtype=float) / saturation))


def fit_pass(vsg, vsd, tempc, current, lam=0.0):
    """k, Vth, its temperature coefficient, the slope factor and the mobility exponent, by Gauss-Newton on ln I."""
    vsg, tempc, current = (np.asarray(array, dtype=float) for array in (vsg, tempc, current))
    if current.size < 5 or np.any(current <= 0):
        raise BenchError("pass fit: too few points, or a current that is not positive")
    names = ("k", "vth", "vth_tc", "n", "mobility")
    guess = np.array([math.log(float(np.max(current)) / max(float(np.max(vsg)) - 0.6, 0.1) ** 2), 0.7, -1e-3, 1.5, 1.5])

    def residual(values):
        k, vth, vth_tc, n, mobility = math.exp(values[0]), *values[1:]
        return np.log(pass_current(vsg, vsd, tempc, k, vth, vth_tc, max(n, 0.5), mobility, lam)) - np.log(current)

    values = guess
    for _ in range(60):
        errors = residual(values)
        jacobian = np.empty((errors.size, values.size))
        for column in range(values.size):
            step = np.zeros_like(values)
            step[column] = 1e-6 * max(1.0, abs(values[column]))
            jacobian[:, column] = (residual(values + step) - errors) / step[column]
        change = np.linalg.lstsq(jacobian, -errors, rcond=None)[0]
        shrink = 1.0
        while shrink > 1e-4 and np.sum(residual(values + shrink * change) ** 2) > np.sum(errors ** 2):
            shrink /= 2
        values = values + shrink * change
        if np.max(np.abs(shrink * change)) < 1e-10:
            break
    errors = residual(values)
    if not np.all(np.isfinite(errors)):
        raise BenchError("pass fit did not converge")
    fitted = dict(zip(names, (math.exp(values[0]), *(float(value) for value in values[1:]))))
    return {f"pass_{name}": value for name, value in fitted.items()}, errors


def vout_error(model, transistors):
    """The largest |VOUT(model) - VOUT(transistors)| over points given as {(tempc, load): vout}, in mV."""
    if not transistors or set(model) != set(transistors):
        missing = sorted(set(transistors) ^ set(model))
        raise BenchError(f"the model and the transistors differ in their points ({missing[:3]})")
    return max(abs(model[key] - transistors[key]) for key in transistors) * 1e3


def point_key(tempc, load):
    return (round(float(tempc), 4), round(float(load), 9))


# the fit as a whole

def fit_bandgap(search, sweep, amplifiers):
    """The bandgap's parameters and the fit residuals."""
    parameters, residuals = {}, {}
    tempc = sweep["tempc"]

    # amplifier offsets and gains
    for instance, offsets in amplifiers.items():
        coefficients, residual = fit_polynomial(offsets["tempc"], offsets["offset"], degree=3)
        for name, value in zip(("bias", "bias_tc1", "bias_tc2", "bias_tc3"), coefficients):
            parameters[f"{instance}_{name}"] = value
        parameters[f"{instance}_gain"] = float(np.interp(TRIM_TEMPERATURE, offsets["tempc"], offsets["gain"]))
        residuals[f"{instance}_offset_uv"] = float(np.max(np.abs(residual))) * 1e6

    def ptat_bias(temperature):
        offset = np.asarray(temperature, dtype=float) - TRIM_TEMPERATURE
        return sum(parameters[name] * offset ** power for power, name in
                   enumerate(("ptat_bias", "ptat_bias_tc1", "ptat_bias_tc2", "ptat_bias_tc3")))

    # emission coefficient of the PTAT voltage less the amplifier's offset
    fitted, residual = fit_ptat(tempc, sweep["ir1"], sweep["vptat"] - ptat_bias(tempc))
    parameters.update(fitted)
    residuals["vptat_uv"] = float(np.max(np.abs(residual))) * 1e6

    # stack A at the PTAT current
    fitted, residual = fit_vbe(tempc, sweep["ir1"], sweep["va"])
    parameters.update(fitted)
    residuals["va_uv"] = float(np.max(np.abs(residual))) * 1e6

    # R1 at every code, and its temperature law from the sweeps
    fitted, residual = fit_trim(search["code"], search["ir1"] / search["vptat"])
    parameters.update(fitted)
    residuals["r1_trim_ppm"] = float(np.max(np.abs(residual) / (search["ir1"] / search["vptat"]))) * 1e6
    (tc1, tc2), residual = fit_relative_temperature(tempc, sweep["vptat"] / sweep["ir1"], sweep["code"])
    parameters["r1_tc1"], parameters["r1_tc2"] = tc1, tc2
    residuals["r1_ppm"] = float(np.max(np.abs(residual))) * 1e6

    # R2 from node c, so the CTAT amplifier's offset stays outside it
    for name, voltage, current in (("r2", "vc", "ir2"), ("r3", "vsummed", "ir3")):
        resistance = sweep[voltage] / sweep[current]
        (level, tc1, tc2), residual = fit_temperature(tempc, resistance)
        parameters[name], parameters[f"{name}_tc1"], parameters[f"{name}_tc2"] = level, tc1, tc2
        residuals[f"{name}_ppm"] = float(np.max(np.abs(residual) / resistance)) * 1e6

    # copies into R3
    fitted, residual = fit_copies(tempc, sweep["ir1"], sweep["ir2"], sweep["ir3"])
    parameters.update(fitted)
    residuals["copy_ppm"] = float(np.max(np.abs(residual) / sweep["ir3"])) * 1e6
    return parameters, residuals


def amplifier_offsets(folder, bandgap):
    """Offset and gain of each bgr_amp at the output voltage that the core holds it at."""
    found = {}
    for instance, output in (("ptat", "vgp"), ("ctat", "vgc")):
        offsets, gains = [], []
        for temperature in BLOCK_TEMPERATURES:
            table = read_table(Path(folder) / amplifier_name(instance, temperature), ("input", "output"))
            level = at_temperature(bandgap, temperature, output)
            where, gain = crossing(table["input"], table["output"], level)
            offsets.append(where - at_temperature(bandgap, temperature, "va"))
            gains.append(gain)
        found[instance] = {"tempc": np.array(BLOCK_TEMPERATURES, dtype=float), "offset": np.array(offsets),
                           "gain": np.array(gains)}
    return found


def read_pass(folder):
    """The divider at each temperature, and the pass device's current and replica against its gate."""
    divider, device = {}, {}
    for temperature in BLOCK_TEMPERATURES:
        table = read_table(Path(folder) / divider_name(temperature), ("vout", "vfb", "iport"))
        slope = np.polyfit(table["vout"], table["iport"], 1)[0]
        if slope >= 0:
            raise BenchError(f"{table.path}: the divider draws no current")
        at_nominal = int(np.argmin(np.abs(table["vout"] - VOUT_NOMINAL)))
        divider[temperature] = {"conductance": float(-slope), "ratio": float(table["vfb"][at_nominal] / table["vout"][at_nominal])}
        device[temperature] = read_table(Path(folder) / pass_name(temperature), ("vgate", "iport", "replica"))
    drop = read_table(Path(folder) / LAMBDA_SWEEP, ("vout", "iport"))
    return divider, device, drop


def fit_regulator_blocks(divider, device, drop):
    """The divider and the pass device's parameters, and a function that gives the gate and replica at a load."""
    parameters, residuals = {}, {}
    temperatures = np.array(BLOCK_TEMPERATURES, dtype=float)

    # divider
    ratios = np.array([divider[temperature]["ratio"] for temperature in BLOCK_TEMPERATURES])
    parameters["divider_ratio"] = float(np.mean(ratios))
    residuals["divider_ratio_ppm"] = float(np.max(np.abs(ratios / np.mean(ratios) - 1))) * 1e6
    resistance = np.array([1 / divider[temperature]["conductance"] for temperature in BLOCK_TEMPERATURES])
    (level, tc1, tc2), residual = fit_temperature(temperatures, resistance)
    parameters["divider_conductance"], parameters["divider_tc1"], parameters["divider_tc2"] = 1 / level, tc1, tc2

    def divider_current(temperature):
        offset = temperature - TRIM_TEMPERATURE
        return VOUT_NOMINAL * parameters["divider_conductance"] / (1 + tc1 * offset + tc2 * offset ** 2)

    # pass device against its gate
    vsg, tempc, current = [], [], []
    for temperature, table in device.items():
        flowing = table["iport"] + divider_current(temperature)
        keep = (flowing > PASS_FIT_RANGE[0]) & (flowing < PASS_FIT_RANGE[1])
        vsg += list(TRIM_SUPPLY - table["vgate"][keep])
        tempc += [temperature] * int(np.count_nonzero(keep))
        current += list(flowing[keep])

    # output conductance at 27 C, from the drain sweep
    flowing = drop["iport"] + drop["vout"] * parameters["divider_conductance"]
    slope, level = np.polyfit(TRIM_SUPPLY - drop["vout"], flowing, 1)
    lam = float(slope / (level + slope * (TRIM_SUPPLY - VOUT_NOMINAL)))
    parameters["pass_lambda"] = lam
    parameters["pass_vsat"] = PASS_SATURATION
    fitted, residual = fit_pass(vsg, TRIM_SUPPLY - VOUT_NOMINAL, tempc, current, lam)
    parameters.update(fitted)
    residuals["pass_pct"] = float(np.max(np.abs(np.expm1(residual)))) * 100

    def at_load(temperature, load):
        table = device[temperature]
        flowing = table["iport"] + divider_current(temperature)
        wanted = load + divider_current(temperature)
        order = np.argsort(flowing)
        if not flowing[order][0] < wanted < flowing[order][-1]:
            raise BenchError(f"{table.path}: the pass device does not reach {wanted * 1e3:.3g} mA")
        gate = float(np.interp(wanted, flowing[order], table["vgate"][order]))
        replica = float(np.interp(gate, table["vgate"], table["replica"]))
        return gate, replica

    return parameters, residuals, at_load


def ea_conditions(bandgap, at_load):
    conditions = {}
    for temperature in BLOCK_TEMPERATURES:
        for load in LOADS:
            gate, replica = at_load(temperature, load)
            conditions[(temperature, load)] = {"vref": at_temperature(bandgap, temperature, "vref"), "vgate": gate,
                                               "ibias": at_temperature(bandgap, temperature, "ibias"), "replica": replica}
    return conditions


def fit_error_amplifier(folder, conditions):
    """The error amplifier's offset polynomials at no load and 5 mA, its gain and its transconductance.

    The offsets are measured at the gate voltage of each load and temperature, and the model holds
    them at one gate voltage, so each carries its distance from there over the gain.
    """
    measured = {}
    for (temperature, load), point in conditions.items():
        table = read_table(Path(folder) / ea_name("open", temperature, load), ("input", "output"))
        where, gain = crossing(table["input"], table["output"], point["vgate"])
        held = read_table(Path(folder) / ea_name("held", temperature, load), ("input", "current"))
        if held["input"].size < 3 or np.any(np.diff(held["input"]) <= 0):
            raise BenchError(f"{held.path}: the sweep does not rise")
        transconductance = float(np.interp(where, held["input"][:-1], np.diff(held["current"]) / np.diff(held["input"])))
        measured[(temperature, load)] = (where - point["vref"], gain, abs(transconductance), point["vgate"])

    reference = measured[(TRIM_TEMPERATURE, 0)]
    parameters = {"ea_gain": reference[1], "ea_gm": reference[2], "ea_gate": reference[3], "full_load": FULL_LOAD}
    if reference[1] <= 0:
        raise BenchError("the error amplifier's gate falls as VFB rises")
    residuals = {}
    for load, name in zip(LOADS, ("ea_offset0", "ea_offset5")):
        temperatures = [temperature for temperature, each in measured if each == load]
        offsets = [measured[(temperature, load)][0] - (measured[(temperature, load)][3] - reference[3]) / reference[1]
                   for temperature in temperatures]
        coefficients, residual = fit_polynomial(temperatures, offsets)
        parameters[name], parameters[f"{name}_tc1"], parameters[f"{name}_tc2"] = coefficients
        residuals[f"{name}_uv"] = float(np.max(np.abs(residual))) * 1e6
    return parameters, residuals, measured


# the model

def model_card(parameters, name="fitted"):
    values = " ".join(f"{key}={value:.10g}" for key, value in sorted(parameters.items()))
    return f".model {name} cutrail_ldo {values}"


def compile_model(root, folder):
    """Compile the Verilog-A model into folder with OpenVAF, and return the library's path."""
    source = Path(root, MODEL_SOURCE)
    if not source.is_file():
        raise BenchError(f"{source}: missing")
    library = Path(folder, MODEL_LIBRARY).resolve()
    try:
        done = subprocess.run(["openvaf", str(source), "-o", str(library)], capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("openvaf is not installed") from None
    if done.returncode != 0 or not library.is_file():
        raise BenchError(f"openvaf failed on {source}: {(done.stderr or done.stdout).strip()[:300]}")
    return library


def model_deck(library, parameters, codes=CODES, loads=LOADS):
    """The model at every code and load, swept over the trim bench's temperatures at 3.3 V."""
    lines = [
        "* cutrail_ldo Verilog-A model at every code",
        model_card(parameters),
        "VDD VDD 0 DC 3.3",
    ]
    vectors = []
    for load in loads:
        for code in codes:
            label = f"{code}_{load * 1e3:g}"
            pins = " ".join("VDD" if (code >> bit) & 1 else "0" for bit in range(5))
            lines += [f"NMODEL{label} VDD 0 OUT{label} {pins} fitted",
                      f"RLOAD{label} OUT{label} 0 {load_resistance(load):.9g}"]
            vectors += [f"v(out{label})", f"@nmodel{label}[vref]", f"@nmodel{label}[vptat]"]
    lines += [
        f".save {' '.join(vectors)}",
        "",
        ".control",
        f"pre_osdi {library}",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for side, stop, steps in SIDES:
        step = (stop - TRIM_TEMPERATURE) / steps
        names = []
        lines.append(f"dc temp {TRIM_TEMPERATURE} {stop + step * 1e-6:.12g} {step:.12g}")
        for load in loads:
            for code in codes:
                label = f"{code}_{load * 1e3:g}"
                lines += [f"let vout{label} = v(out{label})", f"let vref{label} = @nmodel{label}[vref]",
                          f"let vptat{label} = @nmodel{label}[vptat]"]
                names += [f"vout{label}", f"vref{label}", f"vptat{label}"]
        lines.append(f"wrdata {model_sweep_name(side)} {' '.join(names)}")
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def model_sweep_name(side):
    return f"model_sweep_{side}.dat"


def read_model(folder, codes=CODES, loads=LOADS):
    """The model's points as {(code, load): Table of tempc, vout, vref, vptat, vkick, vdd}."""
    sides = []
    for side, stop, steps in SIDES:
        path = Path(folder) / model_sweep_name(side)
        if not path.is_file():
            raise BenchError(f"{path}: missing")
        text = path.read_text(errors="replace").splitlines()
        if not text:
            raise BenchError(f"{path}: empty")
        # the scale of a temperature sweep is written as temp-sweep
        text[0] = text[0].replace("temp-sweep", "tempc")
        fixed = path.with_suffix(".table")
        fixed.write_text("\n".join(text) + "\n")
        table = read_table(fixed, ("tempc",))
        table.path = path
        if len(table) != steps + 1 or abs(table["tempc"][-1] - stop) > 1e-6:
            raise BenchError(f"{path}: {len(table)} points ending at {table['tempc'][-1]:g} C, expected {steps + 1} to {stop:g} C")
        sides.append(table)

    points = {}
    for load in loads:
        for code in codes:
            label = f"{code}_{load * 1e3:g}"
            rows = {}
            for table in sides:
                for index in range(len(table)):
                    rows[round(table["tempc"][index], 6)] = [table["tempc"][index], table[f"vout{label}"][index],
                                                             table[f"vref{label}"][index], table[f"vptat{label}"][index],
                                                             0.0, TRIM_SUPPLY]
            data = np.array([rows[key] for key in sorted(rows)])
            points[(code, load)] = Table(sides[0].path, ("tempc", "vout", "vref", "vptat", "vkick", "vdd"), data)
    return points


def model_trim(points):
    """The code that the production procedure picks for the model, from VOUT at 27 C and no load."""
    def vout(code):
        table = points[(code, 0)]
        at_trim = np.abs(table["tempc"] - TRIM_TEMPERATURE) < 1e-6
        return float(table["vout"][at_trim][0])

    # candidate and its neighbours in the production deck's order, the first nearest 1.200 V kept
    candidate = nearest_code(vout(DEFAULT_CODE))
    trials = [min(max(candidate + offset, 0), 31) for offset in (0, -1, 1)]
    return min(trials, key=lambda code: abs(vout(code) - VOUT_NOMINAL))


# the bench

def simulate(folder, header, netlist, root):
    folder = Path(folder)
    header, netlist, root = Path(header).resolve(), Path(netlist).resolve(), Path(root).resolve()

    # bandgap block run
    groups = core_resistors(netlist)
    text = run_deck(folder, "model_bandgap", bandgap_deck(header, netlist, root, groups))
    search, bandgap = read_bandgap(folder)
    retries = retried_points(text)

    # amplifiers, pass device and divider
    run_deck(folder, "model_blocks", blocks_deck(header, netlist, root, bandgap))
    amplifiers = amplifier_offsets(folder, bandgap)
    divider, device, drop = read_pass(folder)
    parameters, residuals = fit_bandgap(search, bandgap, amplifiers)
    regulator, more, at_load = fit_regulator_blocks(divider, device, drop)
    parameters.update(regulator)
    residuals.update(more)

    # error amplifier at each load
    conditions = ea_conditions(bandgap, at_load)
    run_deck(folder, "model_ea", ea_deck(header, netlist, root, conditions))
    amplifier, more, _ = fit_error_amplifier(folder, conditions)
    parameters.update(amplifier)
    residuals.update(more)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")

    # transistors, trimmed and swept at 3.3 V
    transistor_search, transistors, more_retries = trim.simulate(folder, header, netlist, root, supplies=(TRIM_SUPPLY,))

    # the model at every code
    library = compile_model(root, folder)
    run_deck(folder, "model_sweep", model_deck(library, parameters))
    points = read_model(folder)
    return parameters, residuals, transistor_search, transistors, points, retries + more_retries


def figures(parameters, residuals, transistor_search, transistors, points, retries=0):
    code = int(transistors["code"][0])

    # model against the transistors at the production code
    compared = {}
    for load in LOADS:
        table = points[(code, load)]
        for index in range(len(table)):
            check_point(table, index)
        compared.update({point_key(table["tempc"][index], load): table["vout"][index] for index in range(len(table))})
    measured = {point_key(transistors["tempc"][index], transistors["iload"][index]): transistors["vout"][index]
                for index in range(len(transistors))}
    unloaded = transistors["iload"] == 0
    vref_model = dict(zip((point_key(tempc, 0) for tempc in points[(code, 0)]["tempc"]), points[(code, 0)]["vref"]))
    vref_measured = dict(zip((point_key(tempc, 0) for tempc in transistors["tempc"][unloaded]), transistors["vref"][unloaded]))

    # the model's own trim and drift
    own = model_trim(points)
    table = points[(own, 0)]
    for index in range(len(table)):
        check_point(table, index)
    drift = measure.box_drift(table["tempc"], table["vref"], TRIM_TEMPERATURE)

    ratio = parameters["r2"] * (parameters["r1_base"] + parameters["r1_bit4"])
    return {
        "vout_err_mv": vout_error(compared, measured),
        "vref_err_mv": vout_error(vref_model, vref_measured),
        "code": code,
        "model_code": int(own),
        "vref_drift_ppm": drift,
        "r2_over_r1": ratio,
        "nf": parameters["nf"],
        "ptat_nf": parameters["ptat_nf"],
        "ea_ev": parameters["ea"],
        "xis": parameters["xis"],
        "ptat_offset_uv": parameters["ptat_bias"] * 1e6,
        "ctat_offset_uv": parameters["ctat_bias"] * 1e6,
        "ea_offset_0ma_uv": parameters["ea_offset0"] * 1e6,
        "ea_offset_5ma_uv": parameters["ea_offset5"] * 1e6,
        "ea_gain_db": 20 * math.log10(parameters["ea_gain"]),
        **{f"fit_{name}": value for name, value in residuals.items()},
        "retried_points": int(retries),
    }


def main():
    return run_command("cutrail.model", simulate, figures)


if __name__ == "__main__":
    sys.exit(main())
