"""The datasheet's table of electrical characteristics from a whole sign-off run.

Rows of the specification come from signoff's values.csv, which already holds each corner's
figure and the three-sigma bands of the mismatch rows. Other figures come from the lines that the
benches printed in each corner's run folder. The minimum and maximum span the corners (and the
mismatch bands where a row has them), and the typical value is the one at tt.
"""

import csv
import math
import re
import sys
from pathlib import Path

from cutrail.crossings import FIGURE
from cutrail.tables import BenchError
from cutrail.trim_table import CODES, RATIOS

LOGS = ("post.log", "command.log")

# label, conditions, source, unit, scale, digits; a source is ("row", ROW) or ("figure", BENCH, FIGURE)
CHARACTERISTICS = (
    ("Output voltage, nominal devices, after trim", "2.7 to 3.6 V, -40 to 125 C, 0 to 5 mA",
     ("figure", "trim", "vout_min_v"), ("figure", "trim", "vout_max_v"), "V", 1, 4),
    ("Output voltage, three sigma, after trim", "2.7 to 3.6 V, -40 to 125 C, 0 to 5 mA, 30 samples",
     ("row", "output_low"), ("row", "output_high"), "V", 1, 4),
    ("Output voltage untrimmed, three sigma", "code 16, 27 C, 3.3 V, no load, 30 samples",
     ("row", "output_untrimmed"), None, "V", 1, 4),
    ("Reference drift after trim", "box method, -40 to 125 C, nominal devices",
     ("row", "drift"), None, "ppm/C", 1, 1),
    ("Trim span", "code 0 to 31, 27 C, 3.3 V", ("row", "trim_span"), None, "%", 1, 2),
    ("Largest trim step", "27 C, 3.3 V", ("row", "trim_step"), None, "%", 1, 3),
    ("Load regulation", "0 to 5 mA, 3.3 V, 27 C, code 16", ("figure", "reg", "load_reg_mv_per_ma"), None, "mV/mA", 1, 3),
    ("Line regulation, no load", "2.7 to 3.6 V, 27 C, code 16", ("figure", "reg", "line_reg_0ma_mv_per_v"), None, "mV/V", 1, 2),
    ("Line regulation, 5 mA", "2.7 to 3.6 V, 27 C, code 16", ("figure", "reg", "line_reg_5ma_mv_per_v"), None, "mV/V", 1, 2),
    ("Load shift after trim", "0 to 5 mA at 27 C and 3.3 V", ("figure", "trim", "load_shift_mv"), None, "mV", 1, 2),
    ("Supply power", "3.3 V, 27 C, no load", ("figure", "power", "power_uw"), None, "uW", 1, 0),
    ("Quiescent current", "3.3 V, 27 C, no load", ("figure", "power", "power_uw"), None, "uA", 1 / 3.3, 0),
    ("Supply rejection at 10 kHz", "5 mA", ("row", "psrr_10k"), None, "dB", 1, 1),
    ("Supply rejection at 1 MHz", "5 mA", ("row", "psrr_1m"), None, "dB", 1, 1),
    ("Output noise, 10 Hz to 100 kHz", "no load and 5 mA, worse of the two", ("row", "output_noise"), None, "uV rms", 1, 1),
    ("Phase margin, no load", "loop broken at VFB", ("row", "pm_0ma"), None, "deg", 1, 1),
    ("Phase margin, 0.1 mA", "loop broken at VFB", ("row", "pm_100ua"), None, "deg", 1, 1),
    ("Phase margin, 5 mA", "loop broken at VFB", ("row", "pm_5ma"), None, "deg", 1, 1),
    ("Phase margin at the pass gate, no load", "loop broken at the gate", ("row", "pm_gate_0ma"), None, "deg", 1, 1),
    ("Phase margin at the pass gate, 0.1 mA", "loop broken at the gate", ("row", "pm_gate_100ua"), None, "deg", 1, 1),
    ("Phase margin at the pass gate, 5 mA", "loop broken at the gate", ("row", "pm_gate_5ma"), None, "deg", 1, 1),
    ("Phase margin of the PTAT loop", "bandgap", ("row", "pm_ptat_loop"), None, "deg", 1, 1),
    ("Phase margin of the CTAT loop", "bandgap", ("row", "pm_ctat_loop"), None, "deg", 1, 1),
    ("Crossover frequency, 5 mA", "loop broken at VFB", ("figure", "loop", "fc_5ma_hz"), None, "MHz", 1e-6, 2),
    ("Undershoot, load step", "0.5 to 5 mA in 1 us", ("row", "undershoot"), None, "mV", 1, 1),
    ("Overshoot, load step", "5 to 0.5 mA in 1 us", ("figure", "step", "overshoot_mv"), None, "mV", 1, 1),
    ("Supply step excursion", "3.6 to 2.7 V and back in 10 ns, 0 and 5 mA", ("row", "supply_step_excursion"), None, "mV", 1, 1),
    ("Deviation with supply toggling", "1 and 10 MHz, 1 ns edges, 0 and 5 mA", ("row", "supply_toggle"), None, "%", 1, 2),
    ("Start-up time", "10 us ramp to 2.7 or 3.6 V, into 2% of final", ("row", "startup"), None, "us", 1, 1),
    ("Peak output on any supply ramp", "10 us, 100 us and 1 ms ramps, no load", ("figure", "slowramp", "peak"), None, "V", 1, 3),
    ("Peak output on a 1 ms ramp at either temperature end", "to 2.7 and 3.6 V at -40 and 125 C, no load", ("row", "ramp_ends_peak"), None, "V", 1, 3),
    ("Supply hold release, -40 C", "1 ms ramp to 2.7 V", ("figure", "ramps", "release_2v7_cold_v"), None, "V", 1, 3),
    ("Supply hold release, 125 C", "1 ms ramp to 2.7 V", ("figure", "ramps", "release_2v7_hot_v"), None, "V", 1, 3),
    ("Peak output on a restart", "from the zero-current state, no load", ("row", "restart_peak"), None, "V", 1, 3),
    ("Supply current in power-down", "EN low, 200 us after it falls, no load", ("figure", "powerdown", "current_ua"), None, "nA", 1e3, 1),
    ("EN pin current", "EN high", ("figure", "powerdown", "pin_current_na"), None, "nA", 1, 0),
    ("Output discharge in power-down", "EN falling until VOUT stays below 0.1 V, no load", ("row", "powerdown_discharge"), None, "us", 1, 1),
    ("Wake-up time", "EN rising, into 2% of final, 0 and 5 mA", ("row", "wakeup"), None, "us", 1, 1),
    ("Peak output on a wake-up", "0 and 5 mA", ("row", "wakeup_peak"), None, "V", 1, 3),
    ("Trim write, error 200 us after the write", "code 16 to 0 and to 31, steady supply", ("row", "trim_write"), None, "%", 1, 3),
    ("Long-run VREF shift under supply toggles", "1 and 10 MHz, 1 ns edges, 0 and 5 mA", ("row", "toggle_vref_shift"), None, "mV", 1, 3),
    ("Reference filter resistance", "XMR at zero bias", ("figure", "rectify", "resistance_gohm"), None, "GOhm", 1, 1),
)


def read_values(path):
    """Each row's values from signoff's values.csv, as {row: [(where, value), ...]}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    rows = {}
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise BenchError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise BenchError(f"{path}: row {line['row']} holds '{line['value']}', not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path}: row {line['row']} holds {line['value']}")
            rows.setdefault(line["row"], []).append((line["where"], value))
    return rows


def read_figures(folder):
    """The figures that a bench printed in one run folder."""
    figures = {}
    for name in LOGS:
        log = Path(folder, name)
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                name, value = match.groups()
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise BenchError(f"{log}: '{line.strip()}' holds no number") from None
    return figures


def bench_figures(runs, bench, figure):
    """The figure at each nominal corner run of a bench, as {folder: value}; a slowramp 'peak' is the highest of its ramps."""
    folders = sorted(folder for folder in Path(runs, bench).glob("*") if folder.is_dir() and "sample" not in folder.name)
    if not folders:
        raise BenchError(f"{Path(runs, bench)}: no runs")
    values = {}
    for folder in folders:
        printed = read_figures(folder)
        if figure == "peak":
            peaks = [value for name, value in printed.items() if re.fullmatch(r"vout_peak_\w+_v", name)]
            if not peaks:
                raise BenchError(f"{folder}: no VOUT peak printed")
            values[folder.name] = max(peaks)
        elif figure in printed:
            values[folder.name] = printed[figure]
        else:
            raise BenchError(f"{folder}: no figure {figure}")
    return values


def spread(source, runs, values):
    """Least, typical and greatest of one source, where typical is at tt alone and None elsewhere."""
    if source[0] == "row":
        if source[1] not in values:
            raise BenchError(f"no row {source[1]} in values.csv")
        found = values[source[1]]
    else:
        found = list(bench_figures(runs, source[1], source[2]).items())
    numbers = [value for _, value in found]
    typical = [value for where, value in found if where == "tt" or where.startswith("tt ")]
    return min(numbers), (typical[0] if len(typical) == 1 else None), max(numbers)


def characteristics(runs, values):
    """(label, conditions, minimum, typical, maximum, unit) for each line of the table, in its unit."""
    lines = []
    for label, conditions, low_source, high_source, unit, scale, digits in CHARACTERISTICS:
        low, typical, high = spread(low_source, runs, values)
        if high_source is not None:
            _, typical_high, high = spread(high_source, runs, values)
            typical = None if typical is None or typical_high is None else (typical + typical_high) / 2

        def text(number):
            return "" if number is None else f"{number * scale:.{digits}f}"

        lines.append((label, conditions, text(low), text(typical), text(high), unit))
    return lines


def list_table(note, widths, header, rows):
    """An RST list-table under a comment that names its generator."""
    out = [f".. Generated by python3 -m cutrail.datasheet from {note}. Do not edit by hand.", "",
           ".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in (header, *rows):
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out) + "\n"


def rst_table(lines, run):
    return list_table(run, (30, 34, 9, 9, 9, 9), ("Parameter", "Conditions", "Min", "Typ", "Max", "Unit"), lines)


def trim_rows(ratios=RATIOS):
    """(code, TRIM4 to TRIM0, ratio to code 16, step from the code below in %) for each code."""
    if len(ratios) != len(CODES):
        raise BenchError(f"step table has {len(ratios)} ratios, expected {len(CODES)}")
    rows = []
    for code in CODES:
        step = "" if code == 0 else f"{(ratios[code] / ratios[code - 1] - 1) * 100:.3f}"
        rows.append((str(code), f"{code:05b}", f"{ratios[code]:.5f}", step))
    return rows


def trim_table(ratios=RATIOS):
    header = ("Code", "TRIM4 to TRIM0", "VOUT over VOUT at code 16", "Step from the code below (%)")
    return list_table("the step table in cutrail/trim_table.py", (12, 22, 33, 33), header, trim_rows(ratios))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 3:
        print("usage: python3 -m cutrail.datasheet SPEC_FOLDER CHARACTERISTICS_FILE TRIM_TABLE_FILE", file=sys.stderr)
        return 2
    runs, out, table = arguments
    try:
        lines = characteristics(runs, read_values(Path(runs, "values.csv")))
    except BenchError as error:
        print(f"cutrail.datasheet: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(rst_table(lines, "the spec folder of signoff run signoff/ldo.toml"))
    Path(table).write_text(trim_table())
    return 0


if __name__ == "__main__":
    sys.exit(main())
