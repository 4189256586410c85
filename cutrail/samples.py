"""Spread of the trim bench's mismatch samples, for comparison with the error budget and the model.

It reads the run folders of `signoff sim signoff/ldo.toml trim --corner X --samples N`, one folder
per sample, and prints the sigmas that the error budget predicts: VOUT untrimmed, VOUT after the trim
at -40, 27 and 125 C at 3.3 V and no load or 5 mA, the load shift at 27 C and the change from -40 to
125 C, with each sample's drift.
"""

import sys
from pathlib import Path

import numpy as np

from cutrail import measure
from cutrail.plots import samples, trimmed_curve
from cutrail.tables import BenchError, read_table

TEMPERATURES = (-40.0, 27.0, 125.0)
LOADS = (("0ma", "no load"), ("5ma", "5 mA"))
DRIFT_LIMIT = 60.0


def sample_figures(folder):
    """One sample's untrimmed VOUT, its trimmed VOUT at each temperature and load, and its drift."""
    search = read_table(Path(folder, "trim_search.dat"), ("code", "vout"))
    if search["code"][0] != 16:
        raise BenchError(f"{search.path}: the first point is not code 16")
    figures = {"untrimmed": float(search["vout"][0])}
    for label, _ in LOADS:
        temperature, vout = trimmed_curve(folder, label)
        for point in TEMPERATURES:
            found = np.abs(temperature - point) < 1e-6
            if not np.any(found):
                raise BenchError(f"{folder}: no point at {point:g} C and {label}")
            figures[(label, point)] = float(vout[found][0])
        if label == "0ma":
            figures["drift"] = measure.box_drift(temperature, vout)
    return figures


def spread(runs, corner):
    """Sigmas over the samples of one corner, in volts, with the drift's largest and its count over the limit."""
    found = [sample_figures(folder) for folder in samples(runs, "trim", corner)]
    if len(found) < 2:
        raise BenchError(f"{Path(runs, 'trim')}: fewer than two samples at {corner}")

    def sigma(key):
        return float(np.std([figures[key] for figures in found], ddof=1))

    drifts = np.array([figures["drift"] for figures in found])
    shifts = [figures[("5ma", 27.0)] - figures[("0ma", 27.0)] for figures in found]
    changes = [figures[("0ma", 125.0)] - figures[("0ma", -40.0)] for figures in found]
    return {
        "samples": len(found),
        "untrimmed": sigma("untrimmed"),
        **{(label, point): sigma((label, point)) for label, _ in LOADS for point in TEMPERATURES},
        "load_shift": float(np.std(shifts, ddof=1)),
        "change": float(np.std(changes, ddof=1)),
        "drift_max": float(np.max(drifts)),
        "drift_over": int(np.count_nonzero(drifts > DRIFT_LIMIT)),
    }


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m cutrail.samples SPEC_FOLDER CORNER", file=sys.stderr)
        return 2
    try:
        found = spread(*arguments)
    except BenchError as error:
        print(f"cutrail.samples: {error}", file=sys.stderr)
        return 1
    print(f"samples = {found['samples']}")
    print(f"untrimmed_sigma_mv = {found['untrimmed'] * 1e3:.3f}")
    for label, _ in LOADS:
        for point in TEMPERATURES:
            print(f"trimmed_sigma_{label}_{point:g}c_mv = {found[(label, point)] * 1e3:.3f}")
    print(f"load_shift_sigma_mv = {found['load_shift'] * 1e3:.3f}")
    print(f"change_sigma_mv = {found['change'] * 1e3:.3f}")
    print(f"drift_max_ppm = {found['drift_max']:.1f}")
    print(f"drift_over_{DRIFT_LIMIT:g}_ppm = {found['drift_over']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
