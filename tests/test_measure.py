import numpy as np
import pytest

from benchdata import two_pole, two_pole_answer
from cutrail import measure
from cutrail.tables import BenchError
from cutrail.trim_table import nearest_code


def test_box_drift_of_a_parabola():
    temperature = np.array([125, 100, 27, 0, -40, 55], dtype=float)
    vref = 0.6 * (1 - 2e-6 * (temperature - 27) ** 2)
    expected = 2e-6 * 98 ** 2 / 165 * 1e6
    assert measure.box_drift(temperature, vref) == pytest.approx(expected, rel=1e-9)


def test_box_drift_needs_the_reference_temperature_in_range():
    with pytest.raises(BenchError, match="does not span 27"):
        measure.box_drift(np.array([40.0, 125.0]), np.array([0.6, 0.601]))


def test_double_injection_recovers_the_loop_gain():
    frequency = np.logspace(0, 8, 9)
    loop = two_pole(frequency, 1000, 1e3, 1e6)
    driven, driver = 5e3, 2e3 + 1j * frequency * 1e-3
    amplifier = loop * (driven + driver) / driven
    voltage_ratio = amplifier + driver / driven
    current_ratio = (1 + amplifier) * driven / driver
    vx, vy = 1 / (1 + voltage_ratio), -voltage_ratio / (1 + voltage_ratio)
    ix, iy = 1 / (1 + current_ratio), current_ratio / (1 + current_ratio)
    assert np.allclose(measure.double_injection(vx, vy, ix, iy), loop, rtol=1e-9)


def test_crossover_of_a_two_pole_loop():
    frequency = np.logspace(0, 9, 181)
    crossover, margin = measure.crossover(frequency, two_pole(frequency, 1000, 1e3, 1e6))
    expected_crossover, expected_margin = two_pole_answer(1000, 1e3, 1e6)
    assert crossover == pytest.approx(expected_crossover, rel=5e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)


def test_crossover_of_a_loop_that_starts_past_its_dominant_pole():
    frequency = np.logspace(2, 9, 141)
    lag = np.exp(-1j * np.radians(2.5))
    crossover, margin = measure.crossover(frequency, two_pole(frequency, 1e6, 0.1, 1e6) * lag)
    expected_crossover, expected_margin = two_pole_answer(1e6, 0.1, 1e6)
    assert crossover == pytest.approx(expected_crossover, rel=5e-3)
    assert margin == pytest.approx(expected_margin - 2.5, abs=0.2)


def test_crossover_of_a_loop_with_a_doublet_below_the_sweep():
    frequency = np.logspace(2, 9, 141)
    doublet = (1 + 1j * frequency / 300) / (1 + 1j * frequency / 30)
    loop = two_pole(frequency, 1e7, 0.1, 1e6) * doublet
    crossover, margin = measure.crossover(frequency, loop)
    expected_crossover, expected_margin = two_pole_answer(1e6, 0.1, 1e6)
    assert np.degrees(np.angle(loop[0])) < -135
    assert crossover == pytest.approx(expected_crossover, rel=5e-3)
    assert margin == pytest.approx(expected_margin, abs=0.5)


@pytest.mark.parametrize("gain, first_pole", [(1000, 1e3), (1e6, 0.1)])
def test_crossover_refuses_positive_feedback(gain, first_pole):
    frequency = np.logspace(2, 9, 141)
    with pytest.raises(BenchError, match="not negative"):
        measure.crossover(frequency, -two_pole(frequency, gain, first_pole, 1e6))


def test_first_order_settle():
    time = np.linspace(0, 100e-6, 2001)
    signal = 1.2 * (1 - np.exp(-time / 4e-6)) + 1.2 * np.exp(-100e-6 / 4e-6)
    assert measure.settle_time(time, signal, 0.0, signal[-1]) == pytest.approx(4e-6 * np.log(50), rel=1e-3)


@pytest.mark.parametrize("vout_default, code", [(1.200, 16), (1.17, 23), (1.23, 10), (1.0, 31), (1.5, 0)])
def test_nearest_code(vout_default, code):
    assert nearest_code(vout_default) == code


def test_change_between_known_slope_either_way():
    x = np.linspace(2.7, 3.6, 10)
    assert measure.change_between(x, 2 * x, 2.7, 3.6) == pytest.approx(2)
    assert measure.change_between(x, -3 * x, 3.6, 2.7) == pytest.approx(-3)


def test_change_between_needs_a_rising_sweep_that_spans():
    x = np.linspace(0, 5e-3, 6)
    with pytest.raises(BenchError, match="outside the sweep"):
        measure.change_between(x, x, 0, 6e-3)
    with pytest.raises(BenchError, match="does not rise"):
        measure.change_between(x[::-1], x, 0, 5e-3)


def test_integrated_noise_of_white_and_flicker_densities():
    frequency = np.logspace(0, 6, 601)
    assert measure.integrated_noise(frequency, np.full(frequency.size, 10e-9), 10, 1e5) == pytest.approx(10e-9 * np.sqrt(1e5 - 10))
    flicker = 1e-6 / np.sqrt(frequency)
    assert measure.integrated_noise(frequency, flicker, 10, 1e5) == pytest.approx(1e-6 * np.sqrt(np.log(1e4)), rel=1e-3)


def test_integrated_noise_needs_the_whole_band():
    frequency = np.logspace(2, 5, 31)
    with pytest.raises(BenchError, match="outside the sweep"):
        measure.integrated_noise(frequency, np.ones(31), 10, 1e5)
    with pytest.raises(BenchError, match="do not rise"):
        measure.integrated_noise(frequency[::-1], np.ones(31), 100, 1e5)


def test_value_at_crossing_interpolates_either_way():
    current = np.linspace(0, 1e-6, 11)
    kick = np.where(current >= 0.45e-6, 3.3, 0.0)
    assert measure.value_at_crossing(kick, current, 1.65, rising=True) == pytest.approx(0.45e-6)
    falling = np.linspace(3.3, 0, 12)
    assert measure.value_at_crossing(falling, np.arange(12.0), 1.2, rising=False) == pytest.approx(7.0)


def test_value_at_crossing_takes_the_first_in_its_direction():
    signal = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    values = np.array([10.0, 20.0, 30.0, 40.0, 50.0])
    assert measure.value_at_crossing(signal, values, 1.0, rising=True) == pytest.approx(15.0)
    assert measure.value_at_crossing(signal[1:], values[1:], 1.0, rising=False) == pytest.approx(25.0)


def test_value_at_crossing_needs_a_crossing_from_the_near_side():
    with pytest.raises(BenchError, match="starts above"):
        measure.value_at_crossing(np.full(5, 3.3), np.arange(5.0), 1.65, rising=True)
    with pytest.raises(BenchError, match="no rising crossing"):
        measure.value_at_crossing(np.zeros(5), np.arange(5.0), 1.65, rising=True)
    with pytest.raises(BenchError, match="differ in length"):
        measure.value_at_crossing(np.zeros(5), np.arange(4.0), 1.65, rising=True)


def test_window_average_of_a_ramp_with_interpolated_ends():
    time = np.linspace(0, 10e-6, 11)
    assert measure.window_average(time, 2 * time, 2.5e-6, 6.5e-6) == pytest.approx(9e-6, rel=1e-12)
    with pytest.raises(BenchError, match="outside the transient"):
        measure.window_average(time, time, 5e-6, 11e-6)


def test_crossing_time_in_each_direction():
    time = np.linspace(0, 4e-6, 5)
    pulse = np.array([0.0, 3.3, 3.3, 0.0, 0.0])
    assert measure.crossing_time(time, pulse, 1.65, rising=True) == pytest.approx(0.5e-6)
    assert measure.crossing_time(time, pulse, 1.1, rising=False, after=1e-6) == pytest.approx(2 / 3 * 1e-6 + 2e-6)


def test_crossing_time_needs_an_edge_from_the_near_side():
    time = np.linspace(0, 4e-6, 5)
    with pytest.raises(BenchError, match="below 1.65 at the start of its falling edge"):
        measure.crossing_time(time, np.array([0.0, 3.3, 3.3, 3.3, 3.3]), 1.65, rising=False)
    with pytest.raises(BenchError, match="no rising crossing"):
        measure.crossing_time(time, np.zeros(5), 1.65, rising=True)
    with pytest.raises(BenchError, match="ends before"):
        measure.crossing_time(time, np.zeros(5), 1.65, rising=True, after=5e-6)


def test_fall_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 100001)
    signal = np.where(time < 10e-6, 1.2, 1.2 * np.exp(-(time - 10e-6) / 12e-6))
    assert measure.fall_time(time, signal, 10e-6, 0.1) == pytest.approx(12e-6 * np.log(12), rel=1e-6)
    assert measure.fall_time(time, signal, 60e-6, 0.1) == 0.0
    with pytest.raises(BenchError, match="not below 0.1"):
        measure.fall_time(time, signal + 0.1, 10e-6, 0.1)


def test_release_level_is_the_last_fall_through_half_the_supply():
    supply = np.linspace(0, 3.0, 31)
    held = np.where(supply < 2.25, supply, 0.0)
    assert measure.release_level(supply, held) == pytest.approx(2.2 + 0.1 * 1.1 / 2.25)
    chattering = np.where((supply < 1.55) | ((supply > 1.85) & (supply < 2.45)), supply, 0.0)
    assert measure.release_level(supply, chattering) == pytest.approx(2.4 + 0.1 * 1.2 / 2.45)


def test_release_level_needs_a_hold_that_rises_and_lets_go():
    supply = np.linspace(0, 3.0, 31)
    with pytest.raises(BenchError, match="not below half"):
        measure.release_level(supply, supply)
    with pytest.raises(BenchError, match="never rises"):
        measure.release_level(supply[1:], np.zeros(30))
    with pytest.raises(BenchError, match="differ in length"):
        measure.release_level(supply, supply[1:])
