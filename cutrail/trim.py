"""Production trim of cutrail_ldo, run by signoff as a command bench.

One ngspice process trims at 27 C, 3.3 V and no load exactly as production does. It
measures VOUT at code 16, takes a code from the step table, measures that code and its two
neighbours and keeps the one nearest 1.200 V. Production writes each code at a steady supply and
reads VOUT 200 us later, when it lies within 0.1% of its settled value (row trim_write), so each
reading here is an operating point at its code. With the chosen code it then sweeps
temperature from 27 C down to -40 C and up to 125 C at each supply and load, and every DC
point must pass the operating-point check before any figure is printed. Each sweep starts at
27 C, where the operating-point hints hold, and steps away from there. A sweep that stops
short is tried again in the same process by the other ways that attempts() gives.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from cutrail import measure
from cutrail.checks import VOUT_NOMINAL, check_point
from cutrail.post import format_figure
from cutrail.tables import BenchError, Table, read_table
from cutrail.trim_table import DEFAULT_CODE, RATIOS, nearest_code

TRIM_TEMPERATURE = 27
TRIM_SUPPLY = 3.3
SUPPLIES = (2.7, 3.3, 3.6)
LOADS = (0, 5e-3)
COLD_STEPS = 10
HOT_STEPS = 14
SIDES = (("cold", -40, COLD_STEPS), ("hot", 125, HOT_STEPS))
TEMPERATURES = tuple(sorted({*np.linspace(TRIM_TEMPERATURE, -40, COLD_STEPS + 1).round(6),
                             *np.linspace(TRIM_TEMPERATURE, 125, HOT_STEPS + 1).round(6)}))
PARENT_CELLS = ("cells/bgr.spice", "cells/cutrail_ldo.spice")
NODESETS = "benches/nodeset.spice"

PROBES = {
    "vsup": "v(sup)",
    "vdd": "v(vdd)",
    "vout": "v(vout)",
    "vref": "v(xdut.vref)",
    "vptat": "v(xdut.xbgr.ptat)",
    "vkick": "v(xdut.xbgr.kick)",
}
COLUMNS = ("code", "tempc", "supply", "iload", *PROBES)
SEARCH_ROWS = 4
SWEEP_PINS = {f"pin{bit}": f"v(trim{bit})" for bit in range(5)}
SWEEP_EXTRAS = {"tempc": "v(temperature)", "ramp": "v(ramp)"}
PIN_TOLERANCE = 0.01
RAMP_STEPS = 8
FINE_STEPS = 4
FINENESS = (1, FINE_STEPS, FINE_STEPS ** 2)
ATTEMPT = "SWEEP ATTEMPT"

CONTROL_START = (
    ".control",
    "set wr_singlescale",
    "set wr_vecnames",
    "",
    "* A failed operating point must stop its analysis rather than end in a transient.",
    "optran 1 1 1 0 10u 0",
    "",
)

# ngspice goes on after most errors inside a control block, so we search its log for them.
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|Transient op started|simulation\(s\) aborted|"
                     r"Timestep too small|no such (command|vector)|Unable to open|^Undefined parameter|"
                     r"Too (few|many) parameters for subcircuit|is not a valid .* line", re.M)


def set_trim_pins():
    lines = []
    for bit in range(5):
        lines.append(f"let level = floor($code / {2 ** bit}) - 2 * floor($code / {2 ** (bit + 1)})")
        lines.append(f"alter vselect{bit} dc = $&level")
    return lines


def record(plot, values):
    """Control lines that store each expression of values in the next row of a table plot."""
    lines = [f"let {{${plot}}}.{name}[{{${plot}}}.row] = {value}" for name, value in values.items()]
    return lines + [f"let {{${plot}}}.row = {{${plot}}}.row + 1"]


def new_plot(plot, rows, columns):
    lines = ["setplot new", f"set {plot} = $curplot"]
    return lines + [f"let {name} = vector({rows}) * 0" for name in columns] + ["let row = 0", "let points = 0"]


def _record(plot):
    return record(plot, {"code": "$code", "tempc": "$temperature", "supply": "$supply", "iload": "$load", **PROBES})


def sweep_name(load, side, supply):
    return f"trim_sweep_{load * 1e3:g}ma_{supply:g}v_{side}.dat"


def load_resistance(load):
    """A resistor that draws the load current at 1.2 V.

    An ideal current sink can drag VOUT below ground while the solver searches, and the
    whole chip then collapses into a false solution, so the DC sweeps load VOUT with a
    resistor instead.
    """
    return VOUT_NOMINAL / load if load > 0 else 1e9


def reset_at(supply, load, temperature=TRIM_TEMPERATURE):
    """Operating-point hints for this supply, load and temperature, then what reset restores.

    A load of None is a deck of the bandgap alone, which has neither the load resistor nor the
    regulator's hints.
    """
    if load is None:
        return [f"alterparam vdd = {supply}", f"alterparam nodeset_temp = {temperature}", "reset", f"alter vsup dc = {supply}",
                f"option temp={temperature}", f"set supply = {supply}"]
    return [f"alterparam vdd = {supply}", f"alterparam nodeset_load = {load}", f"alterparam nodeset_temp = {temperature}",
            "reset", f"alter vsup dc = {supply}", f"alter rload = {load_resistance(load):.9g}", f"option temp={temperature}",
            f"set supply = {supply}"]


def attempts(supply, load, stop, steps):
    """Ways to reach one sweep's points, each tried only when the one before stopped short.

    The first starts from the hints at the sweep's supply and sweeps the temperature. ngspice
    solves only the first point of an analysis, and of each outer step of a nested one, from the
    hints, and every other point from the solution before it. Away from the trim supply the retries
    therefore start from the hints for 3.3 V a little beyond 27 C on the far side, and one
    temperature sweep ramps the supply to the sweep's own on its way to 27 C and goes on from there.
    At the trim supply the retry only takes finer steps. Each returns its start and its analysis.
    """
    def temperatures(start, fine):
        step = (stop - TRIM_TEMPERATURE) / (steps * fine)
        # a stop a hair past the last point keeps rounding from dropping it
        return f"dc temp {start:.12g} {stop + step * 1e-6:.12g} {step:.12g}"

    from_hints = [*reset_at(supply, load), *set_trim_pins()]
    if abs(supply - TRIM_SUPPLY) < 1e-9:
        return [(from_hints, temperatures(TRIM_TEMPERATURE, 1)), (from_hints, temperatures(TRIM_TEMPERATURE, FINE_STEPS))]

    tried = [(from_hints, temperatures(TRIM_TEMPERATURE, 1))]
    for fine in FINENESS[1:]:
        start = ramp_start(stop, steps)
        ramped = [f"alterparam ramp_depth = {supply - TRIM_SUPPLY:.9g}", f"alterparam ramp_start = {start:.9g}",
                  *reset_at(TRIM_SUPPLY, load), *set_trim_pins()]
        tried.append((ramped, temperatures(start, fine)))
    return tried


def ramp_start(stop, steps):
    """Where a ramped sweep starts: RAMP_STEPS steps of the second attempt past 27 C, away from the stop."""
    return TRIM_TEMPERATURE - (stop - TRIM_TEMPERATURE) / (steps * FINE_STEPS) * RAMP_STEPS


def sweep(name, probes, supply, stop, steps, load=None):
    """Control lines for one temperature sweep into the table name, with its retries."""
    # points turns 1 once an attempt reaches the sweep's last temperature
    lines = ["let {$search}.points = 0"]
    for number, (start, analysis) in enumerate(attempts(supply, load, stop, steps), start=1):
        body = [f'echo "{ATTEMPT} {name} {number}"', *start, analysis,
                f"let {{$search}}.points = abs(v(temperature)[length(v(temperature)) - 1] - ({stop})) lt 1e-6"]
        if number == 1:
            lines += body
        else:
            lines += ["let reached = {$search}.points", "if reached eq 0", *("  " + line for line in body), "end"]
    probes = {**probes, **SWEEP_PINS, **SWEEP_EXTRAS}
    return lines + [*(f"let {vector} = {probe}" for vector, probe in probes.items() if vector != "vdd"),
                    f"wrdata {name} {' '.join(probes)}", "alterparam ramp_depth = 0", f"alterparam ramp_start = {TRIM_TEMPERATURE}"]


def sources():
    """The supply, the analysis temperature as a voltage, the trim pins and EN, for a DUT on VDD, TRIM0 to TRIM4 and EN."""
    lines = [
        "* A ramped sweep moves the supply by ramp_depth between ramp_start and 27 C, and holds it beyond.",
        f".param ramp_depth = 0 ramp_start = {TRIM_TEMPERATURE}",
        "VSUP SUPPLY 0 DC 3.3",
        f"BRAMP RAMP 0 V = abs(ramp_start - {TRIM_TEMPERATURE}) < 1e-9 ? 1 : "
        f"min(max((temper - ramp_start) / ({TRIM_TEMPERATURE} - ramp_start), 0), 1)",
        "BSHIFT SUP SUPPLY V = ramp_depth * v(ramp)",
        "RSUP SUP VDD 1",
        "* the analysis temperature as a voltage",
        "BTEMP TEMPERATURE 0 V = temper",
    ]
    # The pins follow the supply, so that they stay at the rails through a ramp.
    for bit in range(5):
        lines += [f"VSELECT{bit} SELECT{bit} 0 DC 0", f"BTRIM{bit} LEVEL{bit} 0 V = v(sup) * v(select{bit})",
                  f"RTRIM{bit} LEVEL{bit} TRIM{bit} 1k"]
    return lines + ["* EN high, following the supply as the pins do", "REN SUP EN 1k"]


def deck(header, netlist, root, supplies=SUPPLIES):
    """The ngspice deck for the whole procedure, with its sweeps at each of supplies."""
    cells = [f'.include "{Path(root, cell)}"' for cell in (*PARENT_CELLS, NODESETS)]
    ratios = " ".join(f"{ratio:.9g}" for ratio in RATIOS)
    lines = [
        "* cutrail_ldo production trim and DC sweeps",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *cells,
        "",
        *sources(),
        "XDUT VDD 0 VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN cutrail_ldo",
        "RLOAD VOUT 0 1e9",
        "XLOAD VOUT 0 cap_cmim w=816u l=816u",
        "",
        *CONTROL_START,
        "* search table",
        *new_plot("search", SEARCH_ROWS, COLUMNS),
        f"compose ratio values {ratios}",
        "",
        "* untrimmed point",
        f"set code = {DEFAULT_CODE}",
        f"set supply = {TRIM_SUPPLY}",
        "set load = 0",
        f"set temperature = {TRIM_TEMPERATURE}",
        *reset_at(TRIM_SUPPLY, 0),
        *set_trim_pins(),
        "op",
        *_record("search"),
        "",
        "* code from the step table",
        "let untrimmed = v(vout)",
        "let least = 1e9",
        "let index = 0",
        "while index < 32",
        f"  let miss = abs(untrimmed * {{$search}}.ratio[index] - {VOUT_NOMINAL})",
        "  if miss < least",
        "    let least = miss",
        "    let candidate = index",
        "  end",
        "  let index = index + 1",
        "end",
        'set candidate = "$&candidate"',
        "",
        "* candidate and its neighbours",
        "foreach offset 0 -1 1",
        "  let trial = $candidate + $offset",
        "  if trial < 0",
        "    let trial = 0",
        "  end",
        "  if trial > 31",
        "    let trial = 31",
        "  end",
        '  set code = "$&trial"',
        *("  " + line for line in set_trim_pins()),
        "  op",
        *("  " + line for line in _record("search")),
        "end",
        "",
        "* nearest of the three",
        "setplot $search",
        *choose_nearest("vout", VOUT_NOMINAL, 1, SEARCH_ROWS),
        "",
        "* sweeps with the chosen code",
        "setplot $search",
        f"wrdata trim_search.dat {' '.join(COLUMNS)}",
        "",
        "* Each sweep starts from an operating point at 27 C and steps away from it. A point that does",
        "* not converge ends its sweep short, and the sweep is tried again another way.",
    ]
    for load in LOADS:
        for supply in supplies:
            for side, stop, steps in SIDES:
                lines += sweep(sweep_name(load, side, supply), PROBES, supply, stop, steps, load)
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist, root, supplies=SUPPLIES):
    """Write and run the deck in folder, and return its search and sweep tables and its retried points."""
    folder = Path(folder)
    text = run_deck(folder, "trim", deck(Path(header).resolve(), Path(netlist).resolve(), Path(root).resolve(), supplies))
    search = read_table(folder / "trim_search.dat", COLUMNS)
    if len(search) != SEARCH_ROWS:
        raise BenchError(f"{search.path}: {len(search)} rows, expected {SEARCH_ROWS}")
    for index in range(len(search)):
        check_point(search, index)
    return search, read_sweeps(folder, search, supplies), retried_points(text)


def run_deck(folder, name, text, environment=None):
    """Write the deck name.sp in folder and run it, and return its log unless a failure shows in the attempts kept."""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    # Line buffering keeps the attempt markers in order with ngspice's messages.
    with open(log, "w") as output:
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        raise BenchError(f"{log}: ngspice exited with {done.returncode}")
    text = log.read_text(errors="replace")
    if "Transient op started" in text:
        raise BenchError(f"{log}: Transient op started")
    for section in kept_sections(text):
        failure = FAILURE.search(section)
        if failure:
            raise BenchError(f"{log}: {section[failure.start():].strip().splitlines()[0]}")
    return text


def _sections(log):
    """The log cut at the attempt markers, as (sweep, attempt, text), with None before the first."""
    sections, key, lines = [], (None, None), []
    for line in log.splitlines(keepends=True):
        marker = line.split()
        if line.startswith(ATTEMPT) and len(marker) == len(ATTEMPT.split()) + 2:
            sections.append((*key, "".join(lines)))
            key, lines = (marker[-2], int(marker[-1])), []
        lines.append(line)
    return sections + [(*key, "".join(lines))]


def kept_sections(log):
    """Every part of the log but the attempts that another attempt of the same sweep followed."""
    sections = _sections(log)
    kept = []
    for index, (sweep, attempt, text) in enumerate(sections):
        following = sections[index + 1] if index + 1 < len(sections) else (None, None, "")
        if sweep is None or following[:2] != (sweep, attempt + 1):
            kept.append(text)
    return kept


def retried_points(log):
    """Points that failed and sent their sweep to another attempt."""
    return sum(1 for sweep, attempt, _ in _sections(log) if sweep is not None and attempt > 1)


def choose_nearest(vector, target, first, stop):
    """Control lines that set $code to the code whose vector value lies nearest target, from row first on."""
    return [
        "let least = 1e9",
        f"let index = {first}",
        f"while index < {stop}",
        f"  let miss = abs({vector}[index] - {target})",
        "  if miss < least",
        "    let least = miss",
        "    let chosen = code[index]",
        "  end",
        "  let index = index + 1",
        "end",
        'set code = "$&chosen"',
    ]


def read_side(path, steps, supply, code, probes=PROBES):
    """One side of a temperature sweep, with as many rows as a sweep of its steps and the trim pins at code."""
    table = at_supply(read_table(path, (*probes, *SWEEP_PINS, *SWEEP_EXTRAS)), supply)
    expected = [steps * fine + 1 for fine in FINENESS]
    if len(table) not in expected:
        raise BenchError(f"{table.path}: {len(table)} rows at {supply:g} V, expected one of {expected}")
    if pin_code(table, supply) != code:
        raise BenchError(f"{table.path}: the trim pins did not hold code {code:g}")
    return table


def read_sweeps(folder, search, supplies=SUPPLIES):
    """All temperature sweeps as one table with the columns of the search table."""
    chosen = _chosen(search)
    rows = {}
    for load in LOADS:
        for supply in supplies:
            for side, _, steps in SIDES:
                table = read_side(Path(folder) / sweep_name(load, side, supply), steps, supply, chosen)

                # both sides start at 27 C, and we keep that point once
                for index in range(len(table)):
                    row = table.row(index)
                    key = (round(row["tempc"], 6), supply, load)
                    rows[key] = [chosen, row["tempc"], supply, load, *(row[name] for name in PROBES)]
    sweep = Table(Path(folder) / "trim_sweep_*.dat", COLUMNS, np.array(list(rows.values())))
    for index in range(len(sweep)):
        check_point(sweep, index)
    return sweep


def at_supply(table, supply):
    """The rows of a sweep at its own supply: every row of a plain sweep, the rows after the ramp of a ramped one."""
    ramped = np.abs(table["ramp"] - 1) < 1e-6
    rows = ramped & (np.abs(table["vsup"] - supply) < 1e-6)
    if not np.any(rows) or not np.all(rows[np.argmax(ramped):]):
        raise BenchError(f"{table.path}: the sweep did not run at {supply:g} V")
    return Table(table.path, table.names, table.data[rows])


def pin_code(table, supply):
    """The code that the trim pins held, or None where a pin sat away from both rails of the sweep's supply."""
    code = 0
    for bit, name in enumerate(SWEEP_PINS):
        levels = table[name] / supply
        if np.all(np.abs(levels - 1) < PIN_TOLERANCE):
            code += 2 ** bit
        elif not np.all(np.abs(levels) < PIN_TOLERANCE):
            return None
    return code


def _chosen(search):
    trials = [search.row(index) for index in range(1, SEARCH_ROWS)]
    return min(trials, key=lambda row: abs(row["vout"] - VOUT_NOMINAL))["code"]


def figures(search, sweep, retries=0):
    untrimmed = search.row(0)["vout"]
    candidate = nearest_code(untrimmed)
    if search.row(1)["code"] != candidate:
        raise BenchError(f"{search.path}: the deck tried code {search.row(1)['code']:g}, the step table gives {candidate}")
    chosen = _chosen(search)

    # reference drift at the trim supply without load
    nominal = (np.abs(sweep["supply"] - TRIM_SUPPLY) < 1e-6) & (sweep["iload"] == 0)
    drift = measure.box_drift(sweep["tempc"][nominal], sweep["vref"][nominal], TRIM_TEMPERATURE)

    vout_drift = measure.box_drift(sweep["tempc"][nominal], sweep["vout"][nominal], TRIM_TEMPERATURE)

    # load shift at the trim point
    at_trim = (np.abs(sweep["supply"] - TRIM_SUPPLY) < 1e-6) & (np.abs(sweep["tempc"] - TRIM_TEMPERATURE) < 1e-6)
    loaded = {load: sweep["vout"][at_trim & (np.abs(sweep["iload"] - load) < 1e-9)] for load in LOADS}
    if any(values.size != 1 for values in loaded.values()):
        raise BenchError(f"{sweep.path}: not one point per load at {TRIM_TEMPERATURE} C and {TRIM_SUPPLY} V")

    vout = sweep["vout"]
    return {
        "code": int(chosen),
        "vout_untrimmed_v": untrimmed,
        "vout_err_pct": float(np.max(np.abs(vout - VOUT_NOMINAL))) / VOUT_NOMINAL * 100,
        "vout_max_v": float(np.max(vout)),
        "vout_min_v": float(np.min(vout)),
        "vref_drift_ppm": drift,
        "vout_drift_ppm": vout_drift,
        "load_shift_mv": float(loaded[max(LOADS)][0] - loaded[min(LOADS)][0]) * 1000,
        "retried_points": int(retries),
    }


def run_command(name, simulate, figures):
    """Entry of a command bench: simulate in $SIGNOFF_DIR, print the figures, or say why not and fail."""
    try:
        missing = [variable for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(variable)]
        if missing:
            raise BenchError(f"{' '.join(missing)} not set")
        results = simulate(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path.cwd())
        lines = [format_figure(figure, value) for figure, value in figures(*results).items()]
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main():
    return run_command("cutrail.trim", simulate, figures)


if __name__ == "__main__":
    sys.exit(main())
