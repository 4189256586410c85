"""VREF drift of the bandgap alone, run by signoff as a command bench.

One ngspice process measures VREF at every code at 27 C and 3.3 V, keeps the code whose
VREF lies nearest 0.600 V and sweeps temperature from 27 C down to -40 C and up to 125 C at
that code. The deck, the operating-point hints, the log check and the retries of a sweep that
stops short are the trim bench's, with the regulator left out.
"""

import sys
from pathlib import Path

import numpy as np

from cutrail import measure
from cutrail.checks import VREF_NOMINAL, check_point
from cutrail.tables import BenchError, Table, read_table
from cutrail.trim import (CONTROL_START, SIDES, TRIM_SUPPLY, choose_nearest,
                          TRIM_TEMPERATURE, new_plot, read_side, record, reset_at, retried_points, run_deck,
                          run_command, set_trim_pins, sources, sweep)
from cutrail.trim_table import DEFAULT_CODE

PARENT_CELLS = ("cells/bgr.spice",)
NODESETS = "benches/nodeset_bandgap.spice"
CODES = range(32)
DRIFT_SPAN = 165

PROBES = {
    "vsup": "v(sup)",
    "vdd": "v(vdd)",
    "vref": "v(xdut.vref)",
    "vptat": "v(xdut.xbgr.ptat)",
    "vkick": "v(xdut.xbgr.kick)",
}
COLUMNS = ("code", "tempc", "supply", *PROBES)
OUTPUTS = (("vref", VREF_NOMINAL),)
SEARCH = "bandgap_search.dat"


def sweep_name(side):
    return f"bandgap_sweep_{side}.dat"


def code_search(columns, probes):
    """Control lines that solve the bandgap at every code at the trim point into the table plot search."""
    return [
        "* every code at the trim point",
        *new_plot("search", len(CODES), columns),
        f"set temperature = {TRIM_TEMPERATURE}",
        *reset_at(TRIM_SUPPLY, None),
        f"foreach code {' '.join(map(str, CODES))}",
        *("  " + line for line in set_trim_pins()),
        "  op",
        *("  " + line for line in record("search", {"code": "$code", "tempc": "$temperature", "supply": "$supply", **probes})),
        "end",
    ]


def deck(header, netlist, root):
    """The ngspice deck for the search and both sweeps."""
    cells = [f'.include "{Path(root, cell)}"' for cell in (*PARENT_CELLS, NODESETS)]
    lines = [
        "* cutrail_ldo bandgap alone, trim of VREF and temperature sweeps",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *cells,
        ".nodeset v(xdut.xbgr.gp)={nodeset_gp} v(xdut.xbgr.gc)={nodeset_gc}",
        "",
        "* The bandgap inside XDUT, so that the hints reach it as they do in cutrail_ldo. VREF feeds a",
        "* MOS gate in the regulator and stays unloaded here.",
        ".subckt bandgap_alone VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN",
        "XBGR VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN ENABLE bgr",
        "XMNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=8u l=10u ng=4      ; the diode that sinks IBIAS in ldo_ea",
        ".ends bandgap_alone",
        "",
        *sources(),
        "XDUT VDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN bandgap_alone",
        "",
        *CONTROL_START,
        *code_search(COLUMNS, PROBES),
        "",
        "* nearest 0.600 V",
        "setplot $search",
        f"wrdata {SEARCH} {' '.join(COLUMNS)}",
        *choose_nearest("vref", VREF_NOMINAL, 0, len(CODES)),
        "",
        "* sweeps with the chosen code",
    ]
    for side, stop, steps in SIDES:
        lines += sweep(sweep_name(side), PROBES, TRIM_SUPPLY, stop, steps)
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def nearest_code(codes, vref):
    """The code whose VREF lies nearest 0.600 V, the lower code on a tie as the deck's search keeps it."""
    if len(codes) == 0 or len(codes) != len(vref):
        raise BenchError("no codes to choose from")
    best = min(range(len(codes)), key=lambda index: (abs(vref[index] - VREF_NOMINAL), codes[index]))
    return int(codes[best])


def read_search(folder):
    """VREF at every code at 27 C and 3.3 V, each a running bandgap's operating point."""
    search = read_table(Path(folder) / SEARCH, COLUMNS)
    if not np.array_equal(search["code"], np.arange(len(CODES))):
        raise BenchError(f"{search.path}: the codes are not 0 to {len(CODES) - 1} in order")
    for index in range(len(search)):
        check_point(search, index, trimmed=False, outputs=OUTPUTS)
    return search


def read_sweep(folder, code):
    """Both temperature sweeps as one table, which must hold code throughout."""
    rows = {}
    for side, _, steps in SIDES:
        table = read_side(Path(folder) / sweep_name(side), steps, TRIM_SUPPLY, code, PROBES)

        # both sides start at 27 C, and we keep that point once
        for index in range(len(table)):
            row = table.row(index)
            rows[round(row["tempc"], 6)] = [code, row["tempc"], TRIM_SUPPLY, *(row[name] for name in PROBES)]
    sweep = Table(Path(folder) / sweep_name("*"), COLUMNS, np.array([rows[key] for key in sorted(rows)]))
    for index in range(len(sweep)):
        check_point(sweep, index, outputs=OUTPUTS)
    return sweep


def figures(search, sweep, retries=0):
    code = nearest_code(search["code"], search["vref"])
    if np.any(sweep["code"] != code):
        raise BenchError(f"{sweep.path}: swept at another code than {code}")
    temperature, vref = sweep["tempc"], sweep["vref"]
    if temperature[0] > min(stop for _, stop, _ in SIDES) + 1e-6 or temperature[-1] < max(stop for _, stop, _ in SIDES) - 1e-6:
        raise BenchError(f"{sweep.path}: the sweeps span {temperature[0]:g} to {temperature[-1]:g} C")
    at_trim = np.abs(temperature - TRIM_TEMPERATURE) < 1e-6
    if np.count_nonzero(at_trim) != 1:
        raise BenchError(f"{sweep.path}: not one point at {TRIM_TEMPERATURE} C")
    untrimmed = search["vref"][search["code"] == DEFAULT_CODE]
    highest, lowest = int(np.argmax(vref)), int(np.argmin(vref))
    return {
        "code": code,
        "vref_untrimmed_v": float(untrimmed[0]),
        "vref_27c_v": float(vref[at_trim][0]),
        "vref_max_v": float(vref[highest]),
        "vref_max_tempc": float(temperature[highest]),
        "vref_min_v": float(vref[lowest]),
        "vref_min_tempc": float(temperature[lowest]),
        "vref_drift_ppm": measure.box_drift(temperature, vref, TRIM_TEMPERATURE, nominal=VREF_NOMINAL),
        "retried_points": int(retries),
    }


def simulate(folder, header, netlist, root):
    """Write and run the deck in folder, and return its search and sweep tables and its retried points."""
    folder = Path(folder)
    text = run_deck(folder, "bandgap", deck(Path(header).resolve(), Path(netlist).resolve(), Path(root).resolve()))
    search = read_search(folder)
    code = nearest_code(search["code"], search["vref"])
    return search, read_sweep(folder, code), retried_points(text)


def main():
    return run_command("cutrail.bandgap", simulate, figures)


if __name__ == "__main__":
    sys.exit(main())
