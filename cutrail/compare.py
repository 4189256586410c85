"""Worst figure of each row on two netlists, as a Markdown table for the README.

Both inputs are the spec/values.csv that `signoff run` or `signoff sim` leaves, one from the schematic
and one from the extracted core. A row's worst is its largest value under a max limit and its smallest
under a min limit.

    python3 -m cutrail.compare CONFIG SCHEMATIC_CSV EXTRACTED_CSV
"""

import csv
import sys
import tomllib
from pathlib import Path

from cutrail.tables import BenchError

COLUMNS = ("row", "where", "value", "unit", "netlist")


def read_limits(config):
    """Rows of a configuration, those of the files it includes first: name to (min, max, unit, stretch)."""
    limits = {}

    def read(path):
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise BenchError(f"{path}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(name)
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise BenchError(f"{path}: row {spec.get('name')} has no limit")
            limits[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("stretch", False))

    read(config)
    if not limits:
        raise BenchError(f"{config}: no rows")
    return limits


def read_values(path):
    """Figures by row: a list of (where, value) with the netlist each came from."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    if not lines or tuple(lines[0]) != COLUMNS:
        raise BenchError(f"{path}: not a values table")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise BenchError(f"{path}:{number}: {len(line)} fields")
        row, where, value, _, netlist = line
        try:
            figure = float(value)
        except ValueError:
            raise BenchError(f"{path}:{number}: value {value!r}") from None
        values.setdefault(row, []).append((where, figure, netlist))
    if not values:
        raise BenchError(f"{path}: no figures")
    return values


def worst(entries, low, high):
    """(value, where, netlist) of the entry with the least margin to its limits."""
    if low is None and high is None:
        raise BenchError("a row without a limit has no worst")

    def margin(entry):
        value = entry[1]
        return min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))

    where, value, netlist = min(entries, key=margin)
    return value, where, netlist


def table(limits, schematic, extracted):
    """Markdown lines: each row that either run measured, worst on the schematic and on the extracted core.

    A run that gave no value at a condition where the other run did says so in its cell, because its
    worst is then taken over fewer conditions."""
    lines = ["| Row | Limit | Schematic | Extracted core |", "|---|---|---|---|"]
    measured = [row for row in limits if row in schematic or row in extracted]
    if not any(row in schematic and row in extracted for row in measured):
        raise BenchError("the two runs share no row")
    for row in measured:
        low, high, unit, stretch = limits[row]
        if low is not None and high is not None:
            bound = f"{low:g} to {high:g}"
        else:
            bound = f"at most {high:g}" if high is not None else f"at least {low:g}"
        conditions = [{where for where, _, _ in values.get(row, [])} for values in (schematic, extracted)]
        cells = []
        for values, own, other in ((schematic, *conditions), (extracted, *conditions[::-1])):
            if row not in values:
                cells.append("no value")
                continue
            value, where, _ = worst(values[row], low, high)
            missing = sorted(other - own)
            cell = f"{value:.4g} {unit} ({where})"
            cells.append(cell + (f", no value at {', '.join(missing)}" if missing else ""))
        name = f"{row} (stretch)" if stretch else row
        lines.append(f"| {name} | {bound} {unit} | {cells[0]} | {cells[1]} |".replace("  ", " "))
    return lines


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m cutrail.compare CONFIG SCHEMATIC_CSV EXTRACTED_CSV")
    config, schematic, extracted = argv
    try:
        lines = table(read_limits(config), read_values(schematic), read_values(extracted))
    except BenchError as error:
        print(f"cutrail.compare: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
