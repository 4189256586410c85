"""Plots for the README from the typical-corner runs of the reg, startup and loop benches.

The runs folder holds one folder per bench and, in each, one folder per corner and
condition as signoff names them (tt, tt_vdd_2.7, tt_sample_3).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cutrail.post import REGULATION_LOAD, RunFolder, grid_line, loop_gain
from cutrail.tables import BenchError, read_table

SOURCE = "schematic, tt"
SIZE = (6.4, 4.2)
DPI = 100
LOOP_LOADS = (("0ma", "0 mA"), ("100ua", "0.1 mA"), ("5ma", "5 mA"))
NOMINAL_SUPPLY = 3.3


def _is_typical(folder):
    return (folder.name == "tt" or folder.name.startswith("tt_")) and "sample" not in folder.name


def typical_run(runs, bench, *names):
    """The first of the named files in the bench's typical-corner run folders."""
    for folder in sorted(filter(_is_typical, Path(runs, bench).glob("tt*"))):
        for name in names:
            if (folder / name).is_file():
                return folder / name
    raise BenchError(f"{Path(runs, bench)}: no typical-corner run with {' or '.join(names)}")


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def startup(runs, out):
    path = typical_run(runs, "startup", "startup_load.dat", "startup_noload.dat")
    table = read_table(path, ("time", "vdd", "vref", "vout"))
    load = "5 mA" if path.name == "startup_load.dat" else "no load"
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in (("vdd", "VDD"), ("vref", "VREF"), ("vout", "VOUT")):
        axes.plot(table["time"] * 1e6, table[name], label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"Start-up to {table['vdd'][-1]:.1f} V, {load} ({SOURCE})")
    axes.grid(True, alpha=0.3)
    axes.legend()
    _save(figure, Path(out, "startup.png"))


def regulation(runs, out):
    grid = read_table(typical_run(runs, "reg", "reg_dc.dat"), ("vsup", "iload", "vout"))
    figure, (by_load, by_supply) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    supplies = np.unique(np.round(grid["vsup"], 6))
    nominal = supplies[np.argmin(np.abs(supplies - NOMINAL_SUPPLY))]
    current, vout = grid_line(grid, "vsup", nominal, "iload")
    by_load.plot(current * 1e3, vout)
    by_load.set_xlabel("load current (mA)")
    by_load.set_ylabel("VOUT (V)")
    by_load.set_title(f"Load at {nominal:.1f} V", fontsize="medium")
    for load in (0.0, REGULATION_LOAD):
        supply, vout = grid_line(grid, "iload", load, "vsup")
        by_supply.plot(supply, vout, label=f"{load * 1e3:g} mA")
    by_supply.set_xlabel("supply (V)")
    by_supply.set_title("Line", fontsize="medium")
    by_supply.legend()
    for axes in (by_load, by_supply):
        axes.grid(True, alpha=0.3)
        axes.ticklabel_format(axis="y", useOffset=False)
    figure.suptitle(f"Regulation ({SOURCE})")
    _save(figure, Path(out, "regulation.png"))


def loop_gain_plot(runs, out):
    folder = RunFolder(typical_run(runs, "loop", "loop_5ma_v.dat").parent, None)
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for label, load in LOOP_LOADS:
        frequency, gain, _ = loop_gain(folder, label)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=load)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=load)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title(f"Regulator loop gain ({SOURCE})")
    magnitude.legend()
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    _save(figure, Path(out, "loop_gain.png"))


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m cutrail.plots RUNS_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    runs, out = arguments
    Path(out).mkdir(parents=True, exist_ok=True)
    try:
        startup(runs, out)
        regulation(runs, out)
        loop_gain_plot(runs, out)
    except BenchError as error:
        print(f"cutrail.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
