"""Figures from the data files that a bench deck wrote in its run folder.

Every table with the operating-point columns is checked before anything is measured,
and a failed check or a bad file prints no figure at all.
"""

import contextlib
import math
import os
import sys
from pathlib import Path

import numpy as np

from cutrail import measure
from cutrail.checks import (CHECK_COLUMNS, VOUT_NOMINAL, check_kick_fired, check_log, check_point, check_zero_state, in_zero_state,
                            corner_temperature)
from cutrail.tables import BenchError, read_table

LOAD_LABELS = ("0ma", "100ua", "500ua", "1ma", "5ma")
REQUIRED_LOAD_LABELS = ("0ma", "100ua", "5ma")
BANDGAP_LABELS = ("ptat", "ctat")
REGULATION_LOAD = 5e-3
LINE_SUPPLIES = (2.7, 3.6)
NOISE_SPOTS = (("1k", 1e3), ("10k", 1e4), ("100k", 1e5))
NOISE_BAND = (10, 1e5)
SENSE_LABELS = ("5ma", "open_5ma")
TOGGLE_FILES = tuple(f"toggle_{rate}_{load}.dat" for rate in ("1mhz", "10mhz") for load in ("0ma", "5ma"))
STEP_SETTLE_BAND = 0.01
RAMP_LABELS = ("10us", "100us", "1ms")
RAMP_ENDS = {"2v7_cold": (2.7, -40.0), "2v7_hot": (2.7, 125.0), "3v6_cold": (3.6, -40.0), "3v6_hot": (3.6, 125.0)}
RAMP_SETTLED = 200e-6
DETECTOR_CODES = (0, 31)
RESTART_RELEASE = 2e-6
POWERDOWN_SETTLED = 200e-6
POWERDOWN_WINDOW = 20e-6
DISCHARGE_LEVEL = 0.1
WAKEUP_LOADS = ("0ma", "5ma")
RECTIFY_TOGGLES = (("1mhz", "steady33"), ("10mhz", "steady36"))
RECTIFY_LOADS = ("0ma", "5ma")
RECTIFY_LEVELS = 3
RECTIFY_WINDOW = 2e-6
PIN_COLUMNS = tuple(f"pin{bit}" for bit in range(5))
WRITE_CODES = (0, 31)
WRITE_FROM = 16
WRITE_SETTLE = 200e-6
WRITE_POWERED = 0.9


class RunFolder:
    """A bench's run folder, counting the operating points it has checked."""

    def __init__(self, path, temperature):
        self.path = Path(path)
        self.temperature = temperature
        self.checked = 0

    def read(self, name, *columns):
        return read_table(self.path / name, columns)

    def check(self, table, index=-1, trimmed=True, temperature=None):
        check_point(table, index, self.temperature if temperature is None else temperature, trimmed)
        self.checked += 1

    def check_all(self, table):
        for index in range(len(table)):
            self.check(table, index)

    def check_op_tables(self):
        for path in sorted(self.path.glob("op_*.dat")):
            self.check(self.read(path.name, *CHECK_COLUMNS))

    def require(self, names):
        missing = [name for name in sorted(names) if not (self.path / name).is_file()]
        if missing:
            raise BenchError(f"{self.path / missing[0]}: missing")


@contextlib.contextmanager
def measuring(path):
    """Name the file in a failed measurement."""
    try:
        yield
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def reg(run):
    table = run.read("reg_tran.dat", "time", "iload", *CHECK_COLUMNS)
    with measuring(table.path):
        before = measure.rising_edge(table["iload"]) - 1
    run.check(table, before)
    run.check(table, -1)
    no_load, full_load = table["vout"][before], table["vout"][-1]
    error = max(abs(no_load - VOUT_NOMINAL), abs(full_load - VOUT_NOMINAL)) / VOUT_NOMINAL * 100
    figures = {"vout_0ma_v": no_load, "vout_5ma_v": full_load, "vout_err_pct": error}

    # load and supply grid
    grid = run.read("reg_dc.dat", "vsup", "iload", *CHECK_COLUMNS)
    run.check_all(grid)
    with measuring(grid.path):
        drops = [-measure.change_between(current, vout, 0, REGULATION_LOAD) for current, vout in grid_lines(grid, "vsup", "iload")]
        figures["load_reg_mv_per_ma"] = max(drops)
        for label, load in (("0ma", 0.0), ("5ma", REGULATION_LOAD)):
            supply, vout = grid_line(grid, "iload", load, "vsup")
            figures[f"line_reg_{label}_mv_per_v"] = measure.change_between(supply, vout, *LINE_SUPPLIES) * 1000
    return figures


def grid_line(grid, fixed, value, swept):
    """The swept column and VOUT where the fixed column holds value, in rising order."""
    rows = np.abs(grid[fixed] - value) <= 1e-6 * max(abs(value), 1e-3)
    if np.count_nonzero(rows) < 2:
        raise BenchError(f"no sweep of {swept} at {fixed} {value:g}")
    order = np.argsort(grid[swept][rows])
    return grid[swept][rows][order], grid["vout"][rows][order]


def grid_lines(grid, fixed, swept):
    """One line per value of the fixed column."""
    return [grid_line(grid, fixed, value, swept) for value in np.unique(np.round(grid[fixed], 9))]


def startup(run):
    settle, vref_settle, peak = [], [], []
    for name in ("startup_noload.dat", "startup_load.dat"):
        table = run.read(name, "time", "vsup", *CHECK_COLUMNS)
        run.check(table)
        time = table["time"]
        with measuring(table.path):
            start = measure.ramp_end(time, table["vsup"])
            settle.append(measure.settle_time(time, table["vout"], start, table["vout"][-1]))
            vref_settle.append(measure.settle_time(time, table["vref"], start, table["vref"][-1]))
        peak.append(float(np.max(table["vout"])))
    return {"settle_us": max(settle) * 1e6, "vref_settle_us": max(vref_settle) * 1e6, "vout_peak_v": max(peak)}


def step(run):
    table = run.read("step_tran.dat", "time", "iload", *CHECK_COLUMNS)
    run.check(table)
    time, vout = table["time"], table["vout"]
    with measuring(table.path):
        rise, fall = measure.load_edges(table["iload"])
        settle_rise = measure.settle_time(time[:fall], vout[:fall], time[rise - 1], vout[fall - 1], STEP_SETTLE_BAND)
        settle_fall = measure.settle_time(time, vout, time[fall - 1], vout[-1], STEP_SETTLE_BAND)
    undershoot = vout[rise - 1] - np.min(vout[rise - 1:fall])
    overshoot = np.max(vout[fall - 1:]) - vout[fall - 1]
    return {"undershoot_mv": undershoot * 1000, "overshoot_mv": overshoot * 1000,
            "settle_rise_us": settle_rise * 1e6, "settle_fall_us": settle_fall * 1e6}


def power(run):
    table = run.read("power_tran.dat", "time", "isupply", *CHECK_COLUMNS)
    run.check(table)
    with measuring(table.path):
        return {"power_uw": measure.time_average(table["time"], table["vdd"] * table["isupply"]) * 1e6}


PSRR_COLUMNS = ("frequency", "vout_re", "vout_im", "vdd_re", "vdd_im")


def supply_rejection(table):
    """Rejection in dB of VDD's AC signal at VOUT, from the psrr bench's table."""
    gain = (table["vout_re"] + 1j * table["vout_im"]) / (table["vdd_re"] + 1j * table["vdd_im"])
    return -20 * np.log10(np.abs(gain))


def psrr(run):
    table = run.read("psrr_ac.dat", *PSRR_COLUMNS)
    run.require(["op_psrr.dat"])
    rejection = supply_rejection(table)
    with measuring(table.path):
        return {name: measure.at_frequency(table["frequency"], rejection, frequency)
                for name, frequency in (("psrr_10k_db", 1e4), ("psrr_1m_db", 1e6))}


def loop_gain(run, label, prefix="loop"):
    """Frequency and loop gain from the voltage and current injection files of one label."""
    voltage = run.read(f"{prefix}_{label}_v.dat", "frequency", "vx_re", "vx_im", "vy_re", "vy_im")
    current = run.read(f"{prefix}_{label}_i.dat", "frequency", "ix_re", "ix_im", "iy_re", "iy_im")
    frequency = voltage["frequency"]
    if len(current) != len(voltage) or not np.allclose(current["frequency"], frequency, rtol=1e-9, atol=0):
        raise BenchError(f"{current.path}: its frequencies differ from those of {voltage.path.name}")

    def phasor(table, name):
        return table[f"{name}_re"] + 1j * table[f"{name}_im"]

    gain = measure.double_injection(phasor(voltage, "vx"), phasor(voltage, "vy"), phasor(current, "ix"), phasor(current, "iy"))
    return frequency, gain, voltage.path


def _labels(run, known):
    present = {path.name[len("loop_"):-len("_v.dat")] for path in run.path.glob("loop_*_v.dat")}
    unknown = present - set(known)
    if unknown:
        raise BenchError(f"{run.path}: loop files with unknown labels {' '.join(sorted(unknown))}")
    return [label for label in known if label in present]


def _crossover(run, label):
    frequency, gain, path = loop_gain(run, label)
    with measuring(path):
        return (*measure.crossover(frequency, gain), frequency, gain)


def loop(run):
    known = [*LOAD_LABELS, *(f"gate_{label}" for label in LOAD_LABELS)]
    labels = _labels(run, known)
    missing = [label for label in REQUIRED_LOAD_LABELS if label not in labels]
    if missing:
        raise BenchError(f"{run.path}: no loop files for {' '.join(missing)}")
    run.require({f"op_{label.removeprefix('gate_')}.dat" for label in labels})

    figures = {}
    for label in labels:
        frequency_at, margin, frequency, gain = _crossover(run, label)
        figures[f"pm_{label}_deg"] = margin
        if not label.startswith("gate_"):
            figures[f"fc_{label}_hz"] = frequency_at
        if label == "5ma":
            with measuring(run.path / "loop_5ma_v.dat"):
                figures["gain_10k_5ma_db"] = measure.at_frequency(frequency, 20 * np.log10(np.abs(gain)), 1e4)
    return figures


def bgloop(run):
    labels = _labels(run, BANDGAP_LABELS)
    missing = [label for label in BANDGAP_LABELS if label not in labels]
    if missing:
        raise BenchError(f"{run.path}: no loop files for {' '.join(missing)}")
    run.require([f"op_{label}.dat" for label in labels])

    figures = {}
    for label in labels:
        frequency_at, margin, _, _ = _crossover(run, label)
        figures[f"pm_{label}_deg"] = margin
        figures[f"fc_{label}_hz"] = frequency_at
    return figures


def sense(run):
    """The adaptive-bias loop through ISENSE, with the main loop closed and held open.

    Each gets its largest gain over frequency and the largest part of it in phase opposition,
    the positive feedback that could latch.
    """
    run.require(["op_5ma.dat"])
    figures = {}
    for label in SENSE_LABELS:
        frequency, gain, _ = loop_gain(run, label, "sense")
        largest = int(np.argmax(np.abs(gain)))
        figures[f"gain_max_{label}"] = float(np.abs(gain[largest]))
        figures[f"gain_max_{label}_hz"] = float(frequency[largest])
        figures[f"phase_max_{label}_deg"] = float(np.degrees(np.angle(gain[largest])))
        figures[f"positive_gain_max_{label}"] = float(max(0.0, np.max(-gain.real)))
    return figures


def codes(run):
    table = run.read("codes.txt", "code", "vout")
    with measuring(table.path):
        span, largest, nonmonotonic = measure.code_steps(table["code"], table["vout"], VOUT_NOMINAL)
    return {"span_pct": span, "step_max_pct": largest, "nonmonotonic_steps": nonmonotonic}


def restart(run):
    """Final VOUT and VREF of a start from the zero-current state at steady VDD, and VOUT's peak on the way.

    The run must begin in that state and the kick must fire before the final point counts.
    """
    table = run.read("restart_steady.dat", "time", "vsup", *CHECK_COLUMNS)
    check_zero_state(table)
    check_kick_fired(table)

    # peak once the bench's clamps let go
    released = table["time"] >= RESTART_RELEASE
    if not np.any(released):
        raise BenchError(f"{table.path}: ends before the clamps let go at {RESTART_RELEASE * 1e6:g} us")
    peak = float(np.max(table["vout"][released]))

    # A regulator that never leaves the zero-current state is this bench's failing result,
    # so its final values are printed and the row fails on them.
    if in_zero_state(table.row(-1)):
        run.checked += 1
    else:
        run.check(table)
    final = table.row(-1)
    return {"vout_final_v": final["vout"], "vref_final_v": final["vref"], "vout_peak_v": peak}


def slowramp(run):
    """VOUT's peak and the largest PTAT current over its final one on each ramp, and the final VOUT of the slowest."""
    figures = {}
    for label in RAMP_LABELS:
        table = run.read(f"slowramp_{label}.dat", "time", "vsup", *CHECK_COLUMNS)
        run.check(table)
        figures[f"vout_peak_{label}_v"] = float(np.max(table["vout"]))
        with measuring(table.path):
            figures[f"ptat_peak_{label}"] = measure.peak_over_final(table["vptat"])
    figures["vout_final_v"] = float(table["vout"][-1])
    return figures


def ramps(run):
    """VOUT's peak on each 1 ms ramp, its distance from the final value 200 us after the ramp, and the hold's release.

    The final value is the end of a 10 us ramp at the same supply and temperature. A start that
    leaves VREF high on its filter is this bench's failing result, so the end of the 1 ms ramp is
    checked for the core's own state without holding VOUT to the trim range.
    """
    figures = {}
    for label, (supply, temperature) in RAMP_ENDS.items():
        case = f"ramps_{supply:g}_{temperature:g}"
        final = run.read(f"{case}_final.dat", "time", "vsup", *CHECK_COLUMNS)
        run.check(final, temperature=temperature)
        if abs(final["vsup"][-1] - supply) > 1e-3 * supply:
            raise BenchError(f"{final.path}: the supply ends at {final['vsup'][-1]:.4g} V, not {supply:g} V")
        table = run.read(f"{case}.dat", "time", "vsup", "vhold", *CHECK_COLUMNS)
        run.check(table, trimmed=False, temperature=temperature)
        time, vout = table["time"], table["vout"]
        with measuring(table.path):
            measured = measure.ramp_end(time, table["vsup"]) + RAMP_SETTLED
            if measured > time[-1]:
                raise BenchError(f"ends {(measured - time[-1]) * 1e6:.3g} us before the measurement")
            figures[f"release_{label}_v"] = measure.release_level(table["vdd"], table["vhold"])
        target = float(final["vout"][-1])
        figures[f"vout_peak_{label}_v"] = float(np.max(vout))
        figures[f"vout_final_{label}_v"] = target
        figures[f"settle_{label}_pct"] = abs(float(np.interp(measured, time, vout)) - target) / target * 100
    figures["vout_peak_v"] = max(figures[f"vout_peak_{label}_v"] for label in RAMP_ENDS)
    figures["settle_pct"] = max(figures[f"settle_{label}_pct"] for label in RAMP_ENDS)
    return figures


def supply(run):
    """VOUT's largest excursion from its value just before the first supply edge, and its peak.

    The load ramps up at the start of the 5 mA run, so only what follows the first edge counts.
    """
    figures, peaks = {}, []
    for load in ("0ma", "5ma"):
        table = run.read(f"supply_{load}.dat", "time", "vsup", *CHECK_COLUMNS)
        run.check(table)
        edge = measure.first_move(table["vsup"])
        if not edge:
            raise BenchError(f"{table.path}: no supply edge after the start")
        vout = table["vout"]
        figures[f"excursion_{load}_mv"] = float(np.max(np.abs(vout[edge:] - vout[edge - 1]))) * 1000
        peaks.append(float(np.max(vout)))
    figures["excursion_mv"] = max(figures["excursion_0ma_mv"], figures["excursion_5ma_mv"])
    figures["vout_peak_v"] = max(peaks)
    return figures


def noise(run):
    figures = {}
    for label in ("0ma", "5ma"):
        run.require([f"op_{label}.dat"])
        table = run.read(f"noise_{label}.dat", "frequency", "density")
        with measuring(table.path):
            for name, frequency in NOISE_SPOTS:
                figures[f"density_{name}_{label}_nv"] = measure.at_frequency(table["frequency"], table["density"], frequency) * 1e9
            figures[f"rms_{label}_uv"] = measure.integrated_noise(table["frequency"], table["density"], *NOISE_BAND) * 1e6
    figures["rms_uv"] = max(figures["rms_0ma_uv"], figures["rms_5ma_uv"])
    return figures


def toggle(run):
    """VOUT's largest deviation from nominal and its mean shift over the second half of each toggle."""
    deviations, shifts = [], []
    for name in TOGGLE_FILES:
        table = run.read(name, "time", "vsup", *CHECK_COLUMNS)
        time, vout = table["time"], table["vout"]
        with measuring(table.path):
            quiet, start = measure.toggle_window(time, table["vsup"])
            late = time >= start
            mean = measure.time_average(time[late], vout[late])
        run.check(table, quiet)
        run.check(table, -1)
        deviations.append(float(np.max(np.abs(vout[late] - VOUT_NOMINAL))))
        shifts.append(mean - vout[quiet])
    shift = max(shifts, key=abs)
    return {"deviation_pct": max(deviations) / VOUT_NOMINAL * 100, "deviation_mv": max(deviations) * 1000,
            "mean_shift_mv": shift * 1000}


def detector(run):
    """Trip and release currents of the start-up detector against the lowest running PTAT copy,
    and the kick devices' largest current while the supply steps.

    A current drawn from the sense node rises and falls again, so the sense copy's current less the
    drawn one, where KICK crosses half the supply, is the detector's threshold. The trip is its first
    rise up to the end of the drawn current's peak. The kick can pulse and hover while the drawn
    current is high, so the release is its last fall, found as the first rise in the falling half
    read backwards.
    """
    running, trips, releases = [], [], []
    for code in DETECTOR_CODES:
        point = run.read(f"running_code{code}.dat", "irun", *CHECK_COLUMNS)
        run.check(point, trimmed=False)
        running.append(float(point["irun"][-1]))
        table = run.read(f"detector_code{code}.dat", "drawn", "isense", "vkick", "vdd")
        peak = table["drawn"].size - 1 - int(np.argmax(table["drawn"][::-1]))
        level = float(table["vdd"][0]) / 2
        with measuring(table.path):
            trips.append(measure.value_at_crossing(table["vkick"][:peak + 1], table["isense"][:peak + 1], level, True))
            releases.append(measure.value_at_crossing(table["vkick"][peak:][::-1], table["isense"][peak:][::-1], level, True))
    step = run.read("detector_step.dat", "time", "vsup", "ikick", *CHECK_COLUMNS)
    run.check(step, 0, trimmed=False)
    run.check(step, -1, trimmed=False)
    lowest, trip, release = min(running), max(trips), max(releases)
    if min(lowest, trip, release) <= 0:
        raise BenchError(f"{run.path}: a running, trip or release current is not positive")
    return {"running_min_ua": lowest * 1e6, "trip_ua": trip * 1e6, "release_ua": release * 1e6,
            "trip_ratio": lowest / trip, "release_ratio": lowest / release,
            "kick_peak_na": float(np.max(np.abs(step["ikick"]))) * 1e9}


def enable_edge(table, rising, after=None):
    """Time at which EN crosses half its swing in the given direction, from after on."""
    level = (float(np.max(table["ven"])) + float(np.min(table["ven"]))) / 2
    return measure.crossing_time(table["time"], table["ven"], level, rising, after)


def final_point(run, table):
    """The last row, after the operating-point check unless the regulator never left the zero-current state.

    A regulator that stays off is the failing result of a wake-up, so its final values are printed
    and its rows fail on them.
    """
    if in_zero_state(table.row(-1)):
        run.checked += 1
    else:
        run.check(table)
    return table.row(-1)


def powerdown(run):
    """VOUT's discharge and the supply current after EN falls in regulation, and EN's own current
    at the operating point before.

    The current is the mean over 20 us from 200 us after EN's falling edge, once every node has
    settled to its power-down level.
    """
    table = run.read("powerdown_tran.dat", "time", "ven", "ipin", "isupply", *CHECK_COLUMNS)
    time = table["time"]
    with measuring(table.path):
        fall = enable_edge(table, rising=False)
        settled = fall + POWERDOWN_SETTLED
        current = measure.window_average(time, table["isupply"], settled, settled + POWERDOWN_WINDOW)
        discharge = measure.fall_time(time, table["vout"], fall, DISCHARGE_LEVEL)
    run.check(table, 0)
    return {"current_ua": current * 1e6, "discharge_us": discharge * 1e6, "pin_current_na": table["ipin"][0] * 1e9}


def wakeup(run):
    """Settling and peak of VOUT after EN rises from power-down, at no load and 5 mA.

    Each run must start in the zero-current state and fire the kick, and its settling counts only
    when the final point passes the operating-point check.
    """
    figures = {}
    for load in WAKEUP_LOADS:
        table = run.read(f"wakeup_{load}.dat", "time", "ven", *CHECK_COLUMNS)
        check_zero_state(table)
        check_kick_fired(table)
        run.check(table)
        vout = table["vout"]
        with measuring(table.path):
            rise = enable_edge(table, rising=True)
            figures[f"settle_{load}_us"] = measure.settle_time(table["time"], vout, rise, vout[-1]) * 1e6
        figures[f"vout_peak_{load}_v"] = float(np.max(vout))
    figures["settle_us"] = max(figures[f"settle_{load}_us"] for load in WAKEUP_LOADS)
    figures["vout_peak_v"] = max(figures[f"vout_peak_{load}_v"] for load in WAKEUP_LOADS)
    return figures


def enable(run):
    """Final VOUT and its peak after a 1 us EN pulse in regulation, and after EN rises once a supply
    ramp has passed with EN low."""
    figures = {}

    # EN pulse in regulation
    table = run.read("enable_pulse.dat", "time", "ven", *CHECK_COLUMNS)
    run.check(table, 0)
    with measuring(table.path):
        fall = enable_edge(table, rising=False)
        figures["pulse_low_us"] = (enable_edge(table, rising=True, after=fall) - fall) * 1e6
    figures["pulse_final_v"] = final_point(run, table)["vout"]
    figures["pulse_peak_v"] = float(np.max(table["vout"]))

    # supply ramp with EN low
    table = run.read("enable_ramp.dat", "time", "vsup", "ven", *CHECK_COLUMNS)
    check_zero_state(table)
    check_kick_fired(table)
    with measuring(table.path):
        ramp = measure.ramp_end(table["time"], table["vsup"])
        rise = enable_edge(table, rising=True)
    if rise <= ramp:
        raise BenchError(f"{table.path}: EN rises at {rise * 1e6:.3g} us, before the supply ramp ends at {ramp * 1e6:.3g} us")
    final = final_point(run, table)
    figures["ramp_final_v"] = final["vout"]
    figures["ramp_peak_v"] = float(np.max(table["vout"]))
    if not in_zero_state(final):
        with measuring(table.path):
            figures["ramp_settle_us"] = measure.settle_time(table["time"], table["vout"], rise, final["vout"]) * 1e6
    return figures


def held_crossing(run, name):
    """The held VREF at which the filter's averaged current is zero, the current's slope there, and the
    summing node's mean over the last level."""
    table = run.read(name, "time", "ifilter", "vsummed", *CHECK_COLUMNS)
    run.check(table, 0)
    run.check(table, -1)
    time = table["time"]
    with measuring(table.path):
        levels, currents = measure.held_averages(time, table["vref"], table["ifilter"], RECTIFY_WINDOW)
        if levels.size != RECTIFY_LEVELS:
            raise BenchError(f"{levels.size} held levels, expected {RECTIFY_LEVELS}")
        crossing, slope = measure.zero_crossing(levels, currents)
        late = time >= time[-1] - RECTIFY_WINDOW
        summed = measure.time_average(time[late], table["vsummed"][late])
    if slope >= 0:
        raise BenchError(f"{table.path}: the current into VREF rises with the held VREF")
    return crossing, slope, summed


def rectify(run):
    """The shift of the long-run VREF under the supply toggles, and the filter's resistance.

    VREF is held at a few levels, and the filter's current into it is averaged over whole toggle
    periods at each. Where that average is zero VREF would settle after seconds. The shift is that
    level less the same level in a steady run at the toggle's high supply. Part of it is the summing
    node's own mean shift, and the rest, the filter's share, is what the filter rectifies.
    """
    figures, shares = {}, []
    for toggle, steady in RECTIFY_TOGGLES:
        for load in RECTIFY_LOADS:
            toggled, _, toggled_summed = held_crossing(run, f"rectify_{toggle}_{load}.dat")
            still, slope, still_summed = held_crossing(run, f"rectify_{steady}_{load}.dat")
            figures[f"shift_{toggle}_{load}_mv"] = (toggled - still) * 1000
            shares.append(((toggled - toggled_summed) - (still - still_summed)) * 1000)
            if steady == RECTIFY_TOGGLES[0][1] and load == RECTIFY_LOADS[0]:
                figures["resistance_gohm"] = -1 / slope / 1e9
    figures["shift_mv"] = max(abs(figures[f"shift_{toggle}_{load}_mv"]) for toggle, _ in RECTIFY_TOGGLES for load in RECTIFY_LOADS)
    figures["filter_shift_mv"] = max(shares, key=abs)
    return figures


def pin_codes(table):
    """The code on the trim pins at each row, each pin read as high above half of VDD."""
    codes = np.zeros(len(table), dtype=int)
    for bit, name in enumerate(PIN_COLUMNS):
        codes += (table[name] > table["vdd"] / 2).astype(int) << bit
    return codes


def trimwrite(run):
    """VOUT 200 us after a code is written to a running regulator, against its settled value at that code.

    The settled value is an operating point at the new code, where the filter passes the summing
    node to VREF. The transient must power up at code 16 and change the code once.
    """
    figures = {}
    for code in WRITE_CODES:
        settled = run.read(f"settled_code{code}.dat", *CHECK_COLUMNS, *PIN_COLUMNS)
        run.check(settled, trimmed=False)
        if pin_codes(settled)[-1] != code:
            raise BenchError(f"{settled.path}: the pins hold code {pin_codes(settled)[-1]}, not {code}")
        target = settled["vout"][-1]

        table = run.read(f"trimwrite_code{code}.dat", "time", *CHECK_COLUMNS, *PIN_COLUMNS)
        time, vout = table["time"], table["vout"]
        with measuring(table.path):
            powered = _first_at_or_above(table["vdd"], WRITE_POWERED * table["vdd"][-1])
            write = powered + measure.code_change(pin_codes(table)[powered:], WRITE_FROM, code)
        measured = time[write] + WRITE_SETTLE
        if measured > time[-1]:
            raise BenchError(f"{table.path}: ends {(measured - time[-1]) * 1e6:.3g} us before the measurement")
        run.check(table, write - 1, trimmed=False)
        run.check(table, -1, trimmed=False)

        written = float(np.interp(measured, time, vout))
        figures[f"vout_before_code{code}_v"] = float(vout[write - 1])
        figures[f"vout_settled_code{code}_v"] = float(target)
        figures[f"vout_written_code{code}_v"] = written
        figures[f"error_code{code}_pct"] = abs(written - target) / target * 100
    figures["error_pct"] = max(figures[f"error_code{code}_pct"] for code in WRITE_CODES)
    return figures


def _first_at_or_above(values, level):
    found = np.flatnonzero(values >= level)
    if found.size == 0:
        raise BenchError(f"never reaches {level:.4g}")
    return int(found[0])


BENCHES = {bench.__name__: bench for bench in (reg, startup, step, power, psrr, loop, bgloop, sense, codes, restart, slowramp, ramps, supply, toggle, noise,
                                               detector, powerdown, wakeup, enable, trimwrite, rectify)}


def figures(bench, folder, temperature=None):
    """The bench's figures from its run folder, after the log and operating-point checks."""
    check_log(Path(folder) / "run.log")
    run = RunFolder(folder, temperature)
    run.check_op_tables()
    values = BENCHES[bench](run)
    if run.checked == 0:
        raise BenchError(f"{folder}: no table with the columns {' '.join(CHECK_COLUMNS)}")
    return values


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return f"{name} = {float(value):.7g}"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if not 1 <= len(arguments) <= 2 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m cutrail.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[0]
    try:
        if len(arguments) == 2:
            folder = Path(arguments[1])
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            raise BenchError("no FOLDER and no SIGNOFF_DIR")
        lines = [format_figure(name, value) for name, value in figures(bench, folder, corner_temperature()).items()]
    except BenchError as error:
        print(f"cutrail.post {bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
