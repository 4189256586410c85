"""The datasheet's curves from a whole sign-off run of the regulator.

The runs folder is the spec folder of `signoff run signoff/ldo.toml`, with one folder per bench
and, in each, one folder per corner and condition as signoff names them (tt, tt_vdd_2.7,
fast_sample_3). Every plot names its source, which is the extracted core for all of them.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cutrail import measure
from cutrail.checks import VOUT_NOMINAL
from cutrail.post import PSRR_COLUMNS, REGULATION_LOAD, RunFolder, grid_line, loop_gain, measuring, supply_rejection
from cutrail.tables import BenchError, read_table

SOURCE = "extracted core"
SIZE = (6.4, 4.2)
DPI = 100
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
LOOP_LOADS = (("0ma", "0 mA"), ("100ua", "0.1 mA"), ("5ma", "5 mA"))
NOMINAL_SUPPLY = 3.3
LIMIT = 0.025
SAMPLE = re.compile(r"^(?P<corner>[a-z]+)_sample_(?P<number>\d+)$")
TRIM_SIDES = ("cold", "hot")
# The toggle bench ramps its load up in its first 1.5 us, so its plot starts once the load has settled.
TOGGLE_SHOWN = 4e-6
# time before a load edge and after it
STEP_WINDOW = (1e-6, 9e-6)
RAMPS = (("10us", "10 us", 1e-6), ("100us", "100 us", 1e-6), ("1ms", "1 ms", 1e-3))
WRITES = (("code0", "code 16 to 0"), ("code31", "code 16 to 31"))


def run_path(runs, bench, folder, name):
    path = Path(runs, bench, folder, name)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    return path


def typical_run(runs, bench, *names):
    """The first of the named files in the bench's typical-corner run folders."""
    for folder in sorted(Path(runs, bench).glob("tt*")):
        if "sample" in folder.name:
            continue
        for name in names:
            if (folder / name).is_file():
                return folder / name
    raise BenchError(f"{Path(runs, bench)}: no typical-corner run with {' or '.join(names)}")


def samples(runs, bench, corner):
    """The mismatch sample folders of one corner, in the order of their numbers."""
    found = []
    for folder in Path(runs, bench).glob(f"{corner}_sample_*"):
        match = SAMPLE.match(folder.name)
        if match and match["corner"] == corner:
            found.append((int(match["number"]), folder))
    if not found:
        raise BenchError(f"{Path(runs, bench)}: no mismatch samples at {corner}")
    return [folder for _, folder in sorted(found)]


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def _grid(axes):
    axes.grid(True, which="both", alpha=0.3)


def trimmed_curve(folder, load="0ma", supply=NOMINAL_SUPPLY):
    """Temperature and VOUT of one trimmed run at one supply and load, both sides joined at 27 C."""
    tables = [read_table(Path(folder, f"trim_sweep_{load}_{supply:g}v_{side}.dat"), ("tempc", "vout", "vsup"))
              for side in TRIM_SIDES]
    temperature = np.concatenate([table["tempc"] for table in tables])
    vout = np.concatenate([table["vout"] for table in tables])
    order = np.argsort(temperature)
    return temperature[order], vout[order]


def vout_temperature(runs, out):
    figure, panels = plt.subplots(1, len(CORNERS), figsize=SIZE, sharey=True)
    for axes, corner in zip(panels, CORNERS):
        for folder in samples(runs, "trim", corner):
            axes.plot(*trimmed_curve(folder), color=COLOURS[corner], alpha=0.35, linewidth=0.8)
        axes.plot(*trimmed_curve(Path(runs, "trim", corner)), color="black", linewidth=1.5)
        for bound in (1 - LIMIT, 1 + LIMIT):
            axes.axhline(VOUT_NOMINAL * bound, color="grey", linestyle="--", linewidth=0.8)
        axes.set_title(corner, fontsize="medium")
        axes.set_xlabel("temperature (C)")
        _grid(axes)
    panels[0].set_ylabel("VOUT (V)")
    panels[0].ticklabel_format(axis="y", useOffset=False)
    figure.suptitle(f"Trimmed VOUT, 3.3 V, no load, nominal and mismatch samples ({SOURCE})", fontsize="medium")
    _save(figure, Path(out, "vout_temperature.png"))


def rejection(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(run_path(runs, "psrr", corner, "psrr_ac.dat"), PSRR_COLUMNS)
        axes.semilogx(table["frequency"], supply_rejection(table), color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title(f"Supply rejection at 5 mA ({SOURCE})")
    _grid(axes)
    axes.legend()
    _save(figure, Path(out, "rejection.png"))


def loop_gain_plot(runs, out):
    folder = RunFolder(typical_run(runs, "loop", "loop_5ma_v.dat").parent, None)
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for label, load in LOOP_LOADS:
        frequency, gain, _ = loop_gain(folder, label)
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=load)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=load)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title(f"Regulator loop gain, broken at VFB ({SOURCE}, tt)")
    magnitude.legend()
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        _grid(axes)
    _save(figure, Path(out, "loop_gain.png"))


def load_step(runs, out):
    figure, panels = plt.subplots(2, 2, figsize=SIZE, sharex="col", sharey="row", height_ratios=(3, 1))
    for corner in CORNERS:
        table = read_table(run_path(runs, "step", corner, "step_tran.dat"), ("time", "vout", "iload"))
        with measuring(table.path):
            edges = measure.load_edges(table["iload"])
        for column, edge in enumerate(edges):
            start = table["time"][edge] - STEP_WINDOW[0]
            window = (table["time"] >= start) & (table["time"] <= start + sum(STEP_WINDOW))
            time = (table["time"][window] - start) * 1e6
            panels[0, column].plot(time, table["vout"][window], color=COLOURS[corner], label=corner)
            panels[1, column].plot(time, table["iload"][window] * 1e3, color=COLOURS[corner])
    for column, title in enumerate(("rise", "fall")):
        panels[0, column].set_title(f"Load {title}", fontsize="medium")
        panels[1, column].set_xlabel("time (us)")
    panels[0, 0].set_ylabel("VOUT (V)")
    panels[0, 0].ticklabel_format(axis="y", useOffset=False)
    panels[0, 0].legend(fontsize="small")
    panels[1, 0].set_ylabel("load (mA)")
    for axes in panels.flat:
        _grid(axes)
    figure.suptitle(f"Load step 0.5 to 5 mA and back, 1 us edges ({SOURCE})", fontsize="medium")
    _save(figure, Path(out, "load_step.png"))


def supply_toggle(runs, out):
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axes, (rate, label) in zip(panels, (("1mhz", "1 MHz, 3.3 to 3.0 V"), ("10mhz", "10 MHz, 3.6 to 3.3 V"))):
        for corner in CORNERS:
            table = read_table(run_path(runs, "toggle", corner, f"toggle_{rate}_5ma.dat"), ("time", "vout"))
            shown = table["time"] >= TOGGLE_SHOWN
            axes.plot(table["time"][shown] * 1e6, table["vout"][shown], color=COLOURS[corner], label=corner, linewidth=0.8)
        for bound in (1 - LIMIT, 1 + LIMIT):
            axes.axhline(VOUT_NOMINAL * bound, color="grey", linestyle="--", linewidth=0.8)
        axes.set_title(label, fontsize="medium")
        axes.set_xlabel("time (us)")
        _grid(axes)
    panels[0].set_ylabel("VOUT (V)")
    panels[0].ticklabel_format(axis="y", useOffset=False)
    panels[0].legend()
    figure.suptitle(f"VOUT while VDD toggles, 5 mA ({SOURCE})", fontsize="medium")
    _save(figure, Path(out, "supply_toggle.png"))


def ramps(runs, out):
    figure, panels = plt.subplots(1, len(RAMPS), figsize=SIZE, sharey=True)
    for axes, (label, title, scale) in zip(panels, RAMPS):
        for corner in CORNERS:
            table = read_table(run_path(runs, "slowramp", corner, f"slowramp_{label}.dat"), ("time", "vsup", "vout"))
            axes.plot(table["time"] / scale, table["vout"], color=COLOURS[corner], label=corner)
            if corner == "tt":
                axes.plot(table["time"] / scale, table["vsup"], color="grey", linewidth=0.8, label="VDD, tt")
        axes.set_title(f"{title} ramp", fontsize="medium")
        axes.set_xlabel("time (ms)" if scale == 1e-3 else "time (us)")
        _grid(axes)
    panels[0].set_ylabel("voltage (V)")
    panels[0].legend(fontsize="small")
    figure.suptitle(f"Start-up on each supply ramp, no load ({SOURCE})", fontsize="medium")
    _save(figure, Path(out, "ramps.png"))


def startup(runs, out):
    path = typical_run(runs, "startup", "startup_load.dat", "startup_noload.dat")
    table = read_table(path, ("time", "vdd", "vref", "vout"))
    load = "5 mA" if path.name == "startup_load.dat" else "no load"
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in (("vdd", "VDD"), ("vref", "VREF"), ("vout", "VOUT")):
        axes.plot(table["time"] * 1e6, table[name], label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"Start-up to {table['vdd'][-1]:.1f} V in 10 us, {load} ({SOURCE}, tt)")
    _grid(axes)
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
        _grid(axes)
        axes.ticklabel_format(axis="y", useOffset=False)
    figure.suptitle(f"Regulation, code 16 ({SOURCE}, tt)")
    _save(figure, Path(out, "regulation.png"))


def noise(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for load, style in (("0ma", "--"), ("5ma", "-")):
            table = read_table(run_path(runs, "noise", corner, f"noise_{load}.dat"), ("frequency", "density"))
            axes.loglog(table["frequency"], table["density"] * 1e9, color=COLOURS[corner], linestyle=style,
                        label=f"{corner}, {load.replace('ma', ' mA')}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title(f"Output noise density ({SOURCE})")
    _grid(axes)
    axes.legend(fontsize="small", ncol=2)
    _save(figure, Path(out, "noise.png"))


def wakeup(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(run_path(runs, "wakeup", corner, "wakeup_5ma.dat"), ("time", "ven", "vout"))
        axes.plot(table["time"] * 1e6, table["vout"], color=COLOURS[corner], label=f"VOUT, {corner}")
        axes.plot(table["time"] * 1e6, table["ven"], color=COLOURS[corner], linestyle=":", linewidth=0.8, label=f"EN, {corner}")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"Wake-up from power-down, 5 mA ({SOURCE})")
    _grid(axes)
    axes.legend(fontsize="small", ncol=2)
    _save(figure, Path(out, "wakeup.png"))


def trim_write(runs, out):
    figure, panels = plt.subplots(1, len(WRITES), figsize=SIZE, sharex=True)
    for axes, (label, title) in zip(panels, WRITES):
        for corner in CORNERS:
            table = read_table(run_path(runs, "trimwrite", corner, f"trimwrite_{label}.dat"), ("time", "vout"))
            axes.plot(table["time"] * 1e6, table["vout"], color=COLOURS[corner], label=corner)
        axes.set_title(title, fontsize="medium")
        axes.set_xlabel("time (us)")
        axes.ticklabel_format(axis="y", useOffset=False)
        _grid(axes)
    panels[0].set_ylabel("VOUT (V)")
    panels[0].legend(fontsize="small")
    figure.suptitle(f"Trim code written at a steady supply after power-up, no load ({SOURCE})", fontsize="medium")
    _save(figure, Path(out, "trim_write.png"))


PLOTS = (vout_temperature, rejection, loop_gain_plot, load_step, supply_toggle, ramps, startup, regulation, noise, wakeup, trim_write)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m cutrail.plots RUNS_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    runs, out = arguments
    if not Path(runs).is_dir():
        print(f"cutrail.plots: {runs}: missing", file=sys.stderr)
        return 1
    Path(out).mkdir(parents=True, exist_ok=True)
    try:
        for plot in PLOTS:
            plot(runs, out)
    except BenchError as error:
        print(f"cutrail.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
