"""The crossings table from the runs that `make crossings` leaves.

Each bench's runs sit in RUNS/BENCH/spec/BENCH/CORNER, and each run's figures are the
"name = value" lines of its post.log. A run that printed none is listed with its error, and a
run whose simulation stopped before the post with the first error of its run.log.
"""

import re
import sys
from pathlib import Path

from cutrail.tables import BenchError

CORNERS = {
    "slow_hot": "ss, 125 C, 2.7 V, worst-case passives and bipolars",
    "fast_cold": "ff, -40 C, 3.6 V, best-case passives and bipolars",
    "fast_hot_low": "ff, 125 C, 2.7 V, best-case passives and bipolars",
    "slow_mos_bcs": "ss, -40 C, 2.7 V, best-case passives and bipolars",
    "fast_mos_wcs": "ff, 125 C, 3.6 V, worst-case passives and bipolars",
}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_run(folder):
    """The run's figures as (name, text) pairs, or its last error line."""
    log = Path(folder, "post.log")
    if not log.is_file():
        return [], _simulation_error(folder)
    lines = [line for line in log.read_text(errors="replace").splitlines() if line.strip()]
    figures = [match.groups() for match in map(FIGURE.match, lines) if match]
    if figures and len(figures) == len(lines):
        return figures, None
    if not lines:
        return [], "no output"
    return [], lines[-1].strip()


def _simulation_error(folder):
    """The first error of a run whose simulation stopped before its post ran."""
    log = Path(folder, "run.log")
    if not log.is_file():
        raise BenchError(f"{Path(folder, 'post.log')}: missing, and no run.log")
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if "error" in line.lower()]
    if not errors:
        raise BenchError(f"{Path(folder, 'post.log')}: missing, and {log} names no error")
    return errors[0]


def rows(runs):
    out = []
    for bench_folder in sorted(Path(runs).iterdir()):
        spec = bench_folder / "spec" / bench_folder.name
        if not spec.is_dir():
            continue
        for corner, condition in CORNERS.items():
            run = spec / corner
            if not run.is_dir():
                out.append((condition, bench_folder.name, "", "not run", ""))
                continue
            figures, error = read_run(run)
            text = ", ".join(f"{name} {value}" for name, value in figures) if figures else f"failed: {error}"
            out.append((condition, bench_folder.name, text, "measured" if figures else "failed", str(run)))
    if not out:
        raise BenchError(f"{runs}: no bench runs")
    return out


def table(runs):
    lines = ["| Condition | Bench | Figures (schematic) | Status | Run |", "|---|---|---|---|---|"]
    lines += [f"| {' | '.join(row)} |" for row in rows(runs)]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m cutrail.crossings RUNS_FOLDER", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(table(arguments[0]))
    except BenchError as error:
        print(f"cutrail.crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
