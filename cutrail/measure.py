"""Measurements on the benches' waveforms and sweeps.

Each function works on numpy arrays and raises BenchError when the data cannot give
the figure, so that a bench never prints a number taken from the wrong place.
"""

import numpy as np

from cutrail.tables import BenchError

EDGE_SHARE = 0.01
SETTLE_BAND = 0.02
RAMP_END_SHARE = 0.999


def _first(mask, what):
    found = np.flatnonzero(mask)
    if found.size == 0:
        raise BenchError(f"no {what}")
    return int(found[0])


def _levels(current):
    low, high = float(np.min(current)), float(np.max(current))
    if high <= low:
        raise BenchError("the load current never steps")
    margin = EDGE_SHARE * (high - low)
    return low + margin, high - margin


def rising_edge(current):
    """Index of the first sample above 1% of the current's span above its minimum."""
    threshold, _ = _levels(current)
    index = _first(current > threshold, "rising load edge")
    if index == 0:
        raise BenchError("the load current is high from the first sample")
    return index


def load_edges(current):
    """Indices of the first samples past the rising and the falling load edge."""
    rise = rising_edge(current)
    _, threshold = _levels(current)
    top = rise + _first(current[rise:] >= threshold, "load plateau")
    fall = top + _first(current[top:] < threshold, "falling load edge")
    return rise, fall


def release_level(supply, held):
    """Supply at which a hold that rose with it last falls through half of it."""
    if supply.size < 2 or supply.size != held.size:
        raise BenchError("the run is too short or its columns differ in length")
    share = held - supply / 2
    if not share[-1] < 0:
        raise BenchError(f"the hold is {held[-1]:.4g} V at the end, not below half of {supply[-1]:.4g} V")
    if not np.any(share >= 0):
        raise BenchError("the hold never rises to half of the supply")

    # last fall, as the first rise of the run read backwards
    return value_at_crossing(share[::-1], supply[::-1], 0.0, rising=True)


def ramp_end(time, supply):
    """First time at which the ramped supply reaches 99.9% of its last value."""
    return float(time[_first(supply >= RAMP_END_SHARE * supply[-1], "end of the supply ramp")])


def settle_time(time, signal, start, final, band=SETTLE_BAND):
    """Time after start until the signal stays within band of final, 0 if it never leaves it."""
    limit = band * abs(final)
    outside = np.abs(signal - final) > limit
    if outside[-1]:
        raise BenchError(f"the signal is {signal[-1]:.4g} at the end, outside {final:.4g} ±{band:.0%}")
    late = np.flatnonzero(outside & (time >= start))
    if late.size == 0:
        return 0.0

    # band crossing after the last sample outside
    k = int(late[-1])
    edge = final + np.sign(signal[k] - final) * limit
    crossing = time[k] + (edge - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
    return float(crossing - start)


def first_move(supply):
    """Index of the first sample at which the supply has left its first value by 1% of its swing, or None."""
    swing = float(np.max(supply) - np.min(supply))
    if swing <= 0:
        return None
    return int(np.argmax(np.abs(supply - supply[0]) > EDGE_SHARE * swing))


def toggle_window(time, supply):
    """Index of the last sample before the supply starts toggling, and the time from which the
    second half of the toggling runs."""
    start = first_move(supply)
    if start is None:
        raise BenchError("the supply never toggles")
    if start == 0:
        raise BenchError("the supply toggles from the first sample")
    return start - 1, float((time[start] + time[-1]) / 2)


def code_change(codes, old, new):
    """Index of the first sample past a single write of the trim code from old to new.

    The codes may pass through others while the pins switch, but they must hold old before the
    write and new from their first arrival at it to the end.
    """
    if codes.size == 0 or codes[0] != old:
        raise BenchError(f"the code is not {old} at the first sample")
    left = _first(codes != old, f"change of the trim code from {old}")
    arrived = left + _first(codes[left:] == new, f"arrival at code {new}")
    if np.any(codes[arrived:] != new):
        raise BenchError(f"the code leaves {new} after the write")
    return left


def held_averages(time, held, values, window):
    """Each level at which held stayed flat for window or longer, and values averaged over the last window of it."""
    flat = np.abs(np.diff(held)) <= 1e-9 * max(float(np.max(np.abs(held))), 1.0)
    levels, averages = [], []
    index = 0
    while index < flat.size:
        if not flat[index]:
            index += 1
            continue
        first = index
        while index < flat.size and flat[index]:
            index += 1
        last = index
        start, end = time[last] - window, time[last]
        if start < time[first]:
            continue
        inside = np.flatnonzero((time > start) & (time <= end))
        points = np.concatenate([[start], time[inside]])
        samples = np.concatenate([[np.interp(start, time, values)], values[inside]])
        levels.append(float(held[last]))
        averages.append(time_average(points, samples))
    return np.array(levels), np.array(averages)


def zero_crossing(x, y):
    """Where y, monotonic over rising x, crosses zero, and its slope there.

    A parabola through the bracketing pair and its nearer neighbour interpolates, since a straight
    line between levels 2 mV apart misses the crossing of a weak-inversion channel by 0.02 mV.
    """
    if x.size < 3 or x.size != y.size or np.any(np.diff(x) <= 0):
        raise BenchError("fewer than three levels, or levels that do not rise")
    steps = np.diff(y)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise BenchError("the values are not monotonic over the levels")
    changes = np.flatnonzero(np.sign(y[:-1]) != np.sign(y[1:]))
    if changes.size == 0:
        raise BenchError(f"no zero crossing between {x[0]:.6g} and {x[-1]:.6g}")
    k = int(changes[0])

    # three points around the bracket, in volts from its left end
    if k == 0:
        first = 0
    elif k + 2 >= x.size:
        first = x.size - 3
    else:
        first = k - 1 if abs(y[k - 1]) < abs(y[k + 2]) else k
    offset, width = x[k], x[k + 1] - x[k]
    curve = np.polyfit(x[first:first + 3] - offset, y[first:first + 3], 2)
    roots = [root.real for root in np.roots(curve)
             if abs(root.imag) <= 1e-9 * width and -1e-9 * width <= root.real <= width * (1 + 1e-9)]
    if len(roots) != 1:
        raise BenchError(f"the interpolation finds {len(roots)} crossings between {x[k]:.6g} and {x[k + 1]:.6g}")
    return float(offset + roots[0]), float(np.polyval(np.polyder(curve), roots[0]))


def peak_over_final(values):
    """Largest value over the last one, which must be positive."""
    if not values[-1] > 0:
        raise BenchError(f"the last value is {values[-1]:.4g}, not positive")
    return float(np.max(values) / values[-1])


def time_average(time, values):
    duration = time[-1] - time[0]
    if duration <= 0:
        raise BenchError("the transient has no duration")
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2 / duration)


def window_average(time, values, start, stop):
    """Mean of values from start to stop, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"{start:g} to {stop:g} s is outside the transient, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return time_average(points, np.interp(points, time, values))


def crossing_time(time, signal, level, rising, after=None):
    """Time at which the signal first crosses level in the given direction, from after on.

    The signal must lie on the near side of the level at the start, so that an edge the other
    way round gives no figure.
    """
    start = 0 if after is None else int(np.searchsorted(time, after))
    if start >= time.size - 1:
        raise BenchError(f"the transient ends before {after:g} s")
    crossed = signal[start:] >= level if rising else signal[start:] <= level
    direction = "rising" if rising else "falling"
    if crossed[0]:
        raise BenchError(f"the signal is {'above' if rising else 'below'} {level:g} at the start of its {direction} edge")
    index = start + _first(crossed, f"{direction} crossing of {level:g}")
    share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def fall_time(time, signal, start, level):
    """Time after start until the signal stays below level, 0 if it already is."""
    if not signal[-1] < level:
        raise BenchError(f"the signal ends at {signal[-1]:.4g}, not below {level:g}")
    late = np.flatnonzero((signal >= level) & (time >= start))
    if late.size == 0:
        return 0.0
    k = int(late[-1])
    crossing = time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
    return float(crossing - start)


def at_frequency(frequency, values, target):
    """values at target, interpolated linearly in log frequency."""
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError("the frequencies do not rise from above 0")
    if not frequency[0] <= target <= frequency[-1]:
        raise BenchError(f"{target:g} Hz is outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(target), np.log10(frequency), values))


def double_injection(vx, vy, ix, iy):
    """Loop gain from Middlebrook's voltage and current injections at one break point."""
    voltage_ratio = -vy / vx
    current_ratio = iy / ix
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossover(frequency, loop):
    """Crossover frequency and phase margin of a loop gain with negative feedback at DC.

    The sweep may start above the loop's first poles, where the phase is already near -90 deg or
    lower. Bode's gain-phase relation expects 90 deg times the magnitude's slope in decades per
    decade, and the phase at the start of the sweep is compared with that. Negative feedback agrees
    with it to within 90 deg, and positive feedback is 180 deg away from it.
    """
    magnitude = np.abs(loop)
    if magnitude[0] < 1:
        raise BenchError(f"the loop gain is below 1 at {frequency[0]:g} Hz")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    slope = np.log10(magnitude[1] / magnitude[0]) / np.log10(frequency[1] / frequency[0])
    if abs((phase[0] - 90 * slope + 180) % 360 - 180) >= 90:
        raise BenchError(f"the loop gain's phase is {phase[0]:.0f} deg at {frequency[0]:g} Hz against "
                         f"{90 * slope:.0f} deg from its slope, so the feedback is not negative")
    k = _first(magnitude < 1, "crossover in the sweep")

    # interpolation in log frequency
    x = np.log10(frequency[k - 1:k + 1])
    y = np.log10(magnitude[k - 1:k + 1])
    share = y[0] / (y[0] - y[1])
    frequency_at = 10 ** (x[0] + share * (x[1] - x[0]))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(frequency_at), float(180 + phase_at)


def box_drift(temperature, values, reference=27.0, nominal=None):
    """Box-method drift in ppm per kelvin, referred to nominal, or else to the value at the reference temperature."""
    order = np.argsort(temperature)
    temperature, values = temperature[order], values[order]
    span = temperature[-1] - temperature[0]
    if span <= 0 or not temperature[0] <= reference <= temperature[-1]:
        raise BenchError(f"the temperature sweep does not span {reference:g} C")
    level = np.interp(reference, temperature, values) if nominal is None else nominal
    return float((np.max(values) - np.min(values)) / (level * span) * 1e6)


def code_steps(codes, vout, nominal):
    """Span and largest step as shares of nominal in percent, and the count of non-rising steps."""
    if codes.size != 32 or not np.array_equal(np.sort(codes), np.arange(32)):
        raise BenchError("the codes are not 0 to 31, each once")
    ordered = vout[np.argsort(codes)]
    steps = np.diff(ordered)
    span = (ordered[-1] - ordered[0]) / nominal * 100
    largest = float(np.max(np.abs(steps))) / nominal * 100
    return float(span), largest, int(np.sum(steps <= 0))


def change_between(x, y, start, stop):
    """Change of y from x = start to x = stop over that span of x, interpolated on a rising sweep."""
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise BenchError("the sweep does not rise")
    tolerance = 1e-9 * max(abs(start), abs(stop), 1e-12)
    if not (x[0] - tolerance <= min(start, stop) and max(start, stop) <= x[-1] + tolerance):
        raise BenchError(f"{start:g} to {stop:g} is outside the sweep, {x[0]:g} to {x[-1]:g}")
    return float((np.interp(stop, x, y) - np.interp(start, x, y)) / (stop - start))


def integrated_noise(frequency, density, low, high):
    """RMS of a noise density (per root hertz) from low to high, by the trapezoid rule in frequency."""
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("the frequencies do not rise")
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise BenchError(f"{low:g} to {high:g} Hz is outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    power = np.interp(points, frequency, density ** 2)
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) * np.diff(points)) / 2))


def value_at_crossing(signal, values, level, rising):
    """values where signal first crosses level in the given direction, interpolated between samples.

    The signal must start on the near side of the level, so that a detector that has already
    switched at the first sample gives no figure.
    """
    if signal.size < 2 or signal.size != values.size:
        raise BenchError("the sweep is too short or its columns differ in length")
    above = signal >= level if rising else signal <= level
    if above[0]:
        raise BenchError(f"the signal starts {'above' if rising else 'below'} {level:g}")
    index = _first(above, f"{'rising' if rising else 'falling'} crossing of {level:g}")
    share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return float(values[index - 1] + share * (values[index] - values[index - 1]))
