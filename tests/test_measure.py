import math

import numpy as np
import pytest

from sucra import measure
from sucra.measure import MeasureError

PERIOD = 50e-6


def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


def first_order(t, t_step, final, tau):
    return np.where(t > t_step, final * (1.0 - np.exp(-(t - t_step) / tau)), 0.0)


def triangle(t, period, amplitude):
    phase = (t / period) % 1.0
    return amplitude * (1.0 - 2.0 * np.abs(2.0 * phase - 1.0)) / 2.0


# WINDOW MEAN

def test_window_mean_of_ramp_with_uneven_steps():
    t = uneven_time(1.0, 997)
    s = 3.0 * t + 1.0
    assert measure.window_mean(t, s, 0.123, 0.789) == pytest.approx(3.0 * 0.456 + 1.0, rel=1e-12)


@pytest.mark.parametrize("start, stop, mean", [
    (0.0, 10.0, 1.7),
    (0.5, 6.0, 9.0 / 5.5),
    (1.5, 2.5, 1.75),
])
def test_window_mean_is_time_weighted(start, stop, mean):
    t = [0.0, 1.0, 2.0, 10.0]
    s = [0.0, 0.0, 2.0, 2.0]
    assert measure.window_mean(t, s, start, stop) == pytest.approx(mean, rel=1e-12)


@pytest.mark.parametrize("t, s, start, stop, message", [
    ([0, 1, 2], [0, 1, 2], -0.5, 1.0, "outside"),
    ([0, 1, 2], [0, 1, 2], 0.5, 2.5, "outside"),
    ([0, 1, 2], [0, 1, 2], 1.0, 1.0, "not before"),
    ([0, 1, 2], [0, 1, 2], 1.5, 0.5, "not before"),
    ([0, 1, 2], [0, 1], 0.0, 1.0, "points"),
    ([], [], 0.0, 1.0, "at least two"),
    ([0, 1, 2], [0, math.nan, 2], 0.0, 1.0, "NaN"),
    ([0, 1, 2], [0, math.inf, 2], 0.0, 1.0, "NaN or inf"),
    ([0, 1, 1, 2], [0, 1, 1, 2], 0.0, 1.0, "increasing"),
    ([0, 2, 1], [0, 1, 2], 0.0, 1.0, "increasing"),
    ([0, 1, 2], ["a", "b", "c"], 0.0, 1.0, "not numeric"),
    (None, [0, 1], 0.0, 1.0, "missing"),
    ([0, 1, 2], [0, 1, 2], None, 1.0, "start"),
])
def test_window_mean_rejects_garbled_input(t, s, start, stop, message):
    with pytest.raises(MeasureError, match=message):
        measure.window_mean(t, s, start, stop)


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


# PERIOD AVERAGE

def test_period_average_of_ramp_lags_half_a_period():
    t = uneven_time(300e-6, 2000)
    grid, average = measure.period_average(t, 2e3 * t)
    assert grid[0] == pytest.approx(PERIOD, rel=1e-12)
    assert np.allclose(np.diff(grid), 0.1e-6, rtol=1e-6)
    assert grid[-1] <= t[-1] and grid[-1] > t[-1] - 0.1e-6
    assert np.allclose(average, 2e3 * (grid - PERIOD / 2), rtol=0, atol=1e-12)


def test_period_average_removes_whole_triangles():
    t = np.linspace(0.0, 200e-6, 401)  # vertices every 0.5 us
    grid, average = measure.period_average(t, 0.25 + triangle(t, PERIOD, 0.1), step=1e-6)
    assert np.allclose(average, 0.25, rtol=0, atol=1e-12)
    assert grid.size == 151


def test_period_average_needs_a_whole_period():
    t = np.linspace(0.0, 40e-6, 50)
    with pytest.raises(MeasureError, match="shorter than one period"):
        measure.period_average(t, t)


def test_period_average_rejects_bad_step():
    t = np.linspace(0.0, 100e-6, 50)
    with pytest.raises(MeasureError, match="step"):
        measure.period_average(t, t, step=0.0)


# WAKE-UP

def expected_wake(tau, tol=0.005):
    k = (tau / PERIOD) * (math.exp(PERIOD / tau) - 1.0)
    return tau * math.log(k / tol)


def wake_record(t_enable, final, tau, stop=None):
    stop = t_enable + 420e-6 if stop is None else stop
    before = np.linspace(0.0, t_enable, 50, endpoint=False) if t_enable > 0 else []
    t = np.concatenate((before, t_enable + uneven_time(stop - t_enable, 20000, seed=2)))
    return t, first_order(t, t_enable, final, tau)


@pytest.mark.parametrize("t_enable", [0.0, 60e-6])
@pytest.mark.parametrize("final", [0.5, -0.5])
def test_wake_time_of_first_order_settle(t_enable, final):
    t, s = wake_record(t_enable, final, 20e-6)
    wake = measure.wake_time(t, s, t_enable)
    assert expected_wake(20e-6) == pytest.approx(135.9e-6, abs=0.1e-6)
    assert wake == pytest.approx(expected_wake(20e-6), abs=0.2e-6)


def test_wake_time_follows_time_constant():
    t, s = wake_record(0.0, 0.5, 10e-6)
    assert measure.wake_time(t, s, 0.0) == pytest.approx(expected_wake(10e-6), abs=0.2e-6)


def test_wake_time_takes_the_last_entry_into_the_band():
    t, s = wake_record(0.0, 0.5, 20e-6)
    s = s + np.where((t >= 250e-6) & (t <= 252e-6), 0.2, 0.0)

    # The 0.4 uVs pulse keeps the average out until the pulse is within
    # 0.625 us of leaving the 50 us window.
    assert measure.wake_time(t, s, 0.0) == pytest.approx(301.375e-6, abs=0.1e-6)


def test_wake_time_tolerance_is_relative():
    t, s = wake_record(0.0, 0.5, 20e-6)
    wide = measure.wake_time(t, s, 0.0, tol=0.05)
    assert wide == pytest.approx(expected_wake(20e-6, tol=0.05), abs=0.2e-6)


def test_wake_time_rejects_drift():
    t = np.linspace(0.0, 450e-6, 4501)
    with pytest.raises(MeasureError, match="never settles"):
        measure.wake_time(t, 1e3 * t, 0.0)


def test_wake_time_rejects_zero_final():
    t = np.linspace(0.0, 450e-6, 4501)
    with pytest.raises(MeasureError, match="zero"):
        measure.wake_time(t, np.zeros_like(t), 0.0)


def test_wake_time_rejects_short_record():
    t, s = wake_record(0.0, 0.5, 20e-6, stop=380e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.wake_time(t, s, 0.0)


def test_wake_time_rejects_bad_window():
    t, s = wake_record(0.0, 0.5, 20e-6)
    with pytest.raises(MeasureError, match="window"):
        measure.wake_time(t, s, 0.0, window=300e-6)


# SETTLING

@pytest.mark.parametrize("final", [2.0, -2.0])
def test_settle_time_of_first_order_step(final):
    tau = 1e-6
    t = np.linspace(0.0, 25e-6, 5001)
    x = first_order(t, 5e-6, final, tau)
    assert measure.settle_time(t, x, 5e-6, final) == pytest.approx(tau * math.log(20.0), abs=0.01 * tau)
    assert measure.settle_time(t, x, 5e-6, final, tol=0.01) == pytest.approx(tau * math.log(100.0), abs=0.01 * tau)


def test_settle_time_with_given_final():
    tau = 1e-6
    t = np.linspace(0.0, 25e-6, 5001)
    x = first_order(t, 0.0, 1.0, tau)
    assert measure.settle_time(t, x, 0.0, final=0.98) == pytest.approx(tau * math.log(1 / 0.069), abs=0.01 * tau)


def test_settle_time_takes_the_last_entry():
    t = np.linspace(0.0, 10.0, 10001)
    x = np.ones_like(t)
    x[(t > 4.0) & (t < 6.0)] = 1.2
    assert measure.settle_time(t, x, 1.0, 1.0) == pytest.approx(5.0, abs=2e-3)


def test_settle_time_rejects_unsettled_signal():
    t = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(t, t, 0.0, final=0.5)


def test_settle_time_rejects_zero_final():
    t = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MeasureError, match="zero"):
        measure.settle_time(t, np.sin(2 * np.pi * t), 0.0, final=0.0)


def test_settle_time_rejects_reference_outside_record():
    t = np.linspace(0.0, 1.0, 101)
    with pytest.raises(MeasureError, match="outside"):
        measure.settle_time(t, t + 1.0, 1.5, 2.0)



def test_settle_time_does_not_take_the_record_end_as_final():
    tau = 1e-6
    t = np.linspace(0.0, 2e-6, 2001)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(t, first_order(t, 0.0, 1.0, tau), 0.0, 1.0)


# SETTLED LEVEL

@pytest.mark.parametrize("level", [0.78e-6, 1.0e-6, 1.22e-6])
def test_settled_level_is_the_window_mean(level):
    t = uneven_time(300e-6, 3001)
    x = first_order(t, 10e-6, level, 1e-6)
    assert measure.settled_level(t, x, 200e-6, 300e-6, 1e-6) == pytest.approx(level, rel=1e-9)


@pytest.mark.parametrize("level", [0.69e-6, 1.31e-6, 1e-12, 0.0, -1e-6])
def test_settled_level_far_from_expected_fails(level):
    t = np.linspace(0.0, 300e-6, 3001)
    with pytest.raises(MeasureError, match="not within 30%"):
        measure.settled_level(t, np.full_like(t, level), 200e-6, 300e-6, 1e-6)


def test_settled_level_that_still_moves_fails():
    t = np.linspace(0.0, 300e-6, 3001)
    x = 1e-6 * (1.0 + 0.05 * t / 300e-6)
    with pytest.raises(MeasureError, match="moves"):
        measure.settled_level(t, x, 200e-6, 300e-6, 1e-6)


@pytest.mark.parametrize("signal, start, stop, expected, match", [
    (None, 200e-6, 300e-6, 1e-6, "missing"),
    ([1e-6, math.nan, 1e-6], 200e-6, 300e-6, 1e-6, "NaN"),
    ([1e-6] * 3, 200e-6, 400e-6, 1e-6, "outside"),
    ([1e-6] * 3, 200e-6, 300e-6, 0.0, "positive"),
    ([1e-6] * 3, 200e-6, 300e-6, "1 uA", "not a number"),
])
def test_settled_level_rejects_garbled_input(signal, start, stop, expected, match):
    with pytest.raises(MeasureError, match=match):
        measure.settled_level([0.0, 150e-6, 300e-6], signal, start, stop, expected)

# EDGES

def test_rising_edge_interpolates_the_crossing():
    t = [0.0, 1e-6, 2e-6, 3e-6]
    x = [0.0, 0.0, 1.8, 1.8]
    assert measure.rising_edge(t, x, 0.9) == pytest.approx(1.5e-6, rel=1e-12)


def test_rising_edge_of_a_slow_ramp_with_uneven_steps():
    t = uneven_time(1e-3, 991)
    x = np.clip((t - 200e-6) / 100e-6, 0.0, 1.0) * 1.8
    assert measure.rising_edge(t, x, 0.45) == pytest.approx(225e-6, rel=1e-9)


def test_rising_edge_counts_a_level_reached_exactly():
    assert measure.rising_edge([0, 1, 2, 3], [0, 0.9, 0.9, 1.8], 0.9) == pytest.approx(1.0)


@pytest.mark.parametrize("t, x, level, message", [
    ([0, 1, 2, 3], [0, 0, 0, 0], 0.9, "never rises"),
    ([0, 1, 2, 3], [0, 0.8, 0.5, 0.8], 0.9, "never rises"),
    ([0, 1, 2, 3], [1.8, 1.8, 0, 1.8], 0.9, "starts at"),
    ([0, 1, 2, 3], [0, 1.8, 0, 1.8], 0.9, "3 times"),
    ([0, 1, 2, 3], [0, 1.8, 1.8, 0], 0.9, "2 times"),
    ([0, 1, 2, 3], [0, 1.8, 1.8], 0.9, "points"),
    ([0, 1, 1, 3], [0, 0, 1.8, 1.8], 0.9, "increasing"),
    ([0, 1, 2, 3], [0, math.nan, 1.8, 1.8], 0.9, "NaN"),
    ([0, 1, 2, 3], [0, 0, 1.8, 1.8], None, "level"),
    ([0, 1, 2, 3], [0, 0, 1.8, 1.8], "half", "level"),
    (None, [0, 0, 1.8, 1.8], 0.9, "missing"),
])
def test_rising_edge_rejects_missing_and_garbled_input(t, x, level, message):
    with pytest.raises(MeasureError, match=message):
        measure.rising_edge(t, x, level)


# GAIN AND OFFSET

def test_gain_keeps_sign():
    assert measure.gain(0.5, 5e-3) == pytest.approx(100.0)
    assert measure.gain(-0.5, 5e-3) == pytest.approx(-100.0)


@pytest.mark.parametrize("final, vin", [(0.5, 0.0), (math.nan, 5e-3), (0.5, None), ("x", 5e-3)])
def test_gain_rejects_garbled_input(final, vin):
    with pytest.raises(MeasureError):
        measure.gain(final, vin)


@pytest.mark.parametrize("offset", [-12.3e-3, 12.3e-3])
def test_input_offset_is_positive_and_time_weighted(offset):
    t = uneven_time(400e-6, 8000, seed=3)
    s = offset + triangle(t, PERIOD, 0.1)
    assert measure.input_offset(t, s, 300e-6, 400e-6) == pytest.approx(123e-6, rel=1e-3)
    assert measure.input_offset(t, s, 300e-6, 400e-6, gain=10) == pytest.approx(1230e-6, rel=1e-3)


def test_input_offset_rejects_bad_gain():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="gain"):
        measure.input_offset(t, t, 0.0, 1.0, gain=0)


# RIPPLE

def tents(amplitudes, points=200):
    t = np.linspace(0.0, len(amplitudes) * PERIOD, len(amplitudes) * points + 1)
    index = np.minimum((t / PERIOD).astype(int), len(amplitudes) - 1)
    phase = t / PERIOD - index
    return t, np.asarray(amplitudes)[index] * (1.0 - np.abs(2.0 * phase - 1.0))


@pytest.mark.parametrize("amplitudes", [(10e-3, 30e-3, 20e-3), (30e-3, 20e-3, 10e-3), (10e-3, 20e-3, 30e-3)])
def test_ripple_takes_largest_period(amplitudes):
    t, s = tents(amplitudes)
    assert measure.ripple(t, s, 0.0, 3 * PERIOD) == pytest.approx(30e-3, rel=1e-9)


def test_ripple_is_within_one_period():
    t = np.linspace(0.0, 400e-6, 4001)
    assert measure.ripple(t, 100.0 * t, 100e-6, 400e-6) == pytest.approx(100.0 * PERIOD, rel=1e-9)


def test_ripple_ignores_partial_period():
    t, s = tents((10e-3, 20e-3, 30e-3))
    assert measure.ripple(t, s, 0.0, 2.5 * PERIOD) == pytest.approx(20e-3, rel=1e-9)


def test_ripple_needs_a_whole_period():
    t, s = tents((10e-3, 20e-3))
    with pytest.raises(MeasureError, match="no whole period"):
        measure.ripple(t, s, 0.0, 0.5 * PERIOD)


# POWER AND CURRENT

def test_mean_power_of_switched_current():
    t = np.array([0.0, 50e-6, 50.001e-6, 100e-6])
    current = np.array([100e-6, 100e-6, 50e-6, 50e-6])
    power = measure.mean_power(t, np.full(4, 1.8), current, 0.0, 100e-6)
    assert power == pytest.approx(1.8 * 75e-6, rel=1e-4)


def test_mean_power_rejects_mismatched_arrays():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="points"):
        measure.mean_power(t, np.ones(11), np.ones(10), 0.0, 1.0)


def test_mean_current_of_ramp():
    t = uneven_time(1e-3, 500)
    assert measure.mean_current(t, 1e-3 * t / 1e-3, 0.2e-3, 0.6e-3) == pytest.approx(0.4e-3, rel=1e-12)


# PHASE MARGIN

def two_pole(freq, pole1, pole2, unity):
    gain = math.hypot(1.0, unity / pole1) * math.hypot(1.0, unity / pole2)
    s = 1j * freq
    return gain / ((1.0 + s / pole1) * (1.0 + s / pole2))


@pytest.mark.parametrize("pole2, margin", [
    (1e6, 135.0 - math.degrees(math.atan(1e5))),
    (1e6 / math.tan(math.radians(30.0)), 150.0 - math.degrees(math.atan(1e5))),
])
def test_phase_margin_of_two_pole_loop(pole2, margin):
    freq = np.logspace(0, 9, 451)
    pm, ugf = measure.phase_margin(freq, two_pole(freq, 10.0, pole2, 1e6))
    assert pm == pytest.approx(margin, abs=0.05)
    assert ugf == pytest.approx(1e6, rel=2e-3)


def test_phase_margin_unwraps_past_minus_180():
    freq = np.logspace(2, 9, 351)
    pole = 1e6 / math.tan(math.radians(75.0))
    loop = (1.0 + (1e6 / pole) ** 2) ** 1.5 / (1.0 + 1j * freq / pole) ** 3
    pm, ugf = measure.phase_margin(freq, loop)
    assert pm == pytest.approx(-45.0, abs=0.1)
    assert ugf == pytest.approx(1e6, rel=2e-3)


def resonant_loop(freq):
    # Falls through unity near 1.1 MHz, then a pole pair peaking at 5 MHz lifts it back above unity.
    s = 1j * np.asarray(freq)
    peak = 5e6
    return 1e4 / (1.0 + s / 100.0) * (s * s + s * peak / 0.5 + peak ** 2) / (s * s + s * peak / 5.0 + peak ** 2)


def notched_loop(freq):
    # A notch at 1 MHz pulls the loop under unity early, and it crosses again near 1.4 and 8.5 MHz.
    s = 1j * np.asarray(freq)
    notch = 1e6
    return (1e5 / (1.0 + s / 100.0) * (s * s + s * notch / 5.0 + notch ** 2)
            / (s * s + s * notch / 0.2 + notch ** 2) / (1.0 + s / 1e8) ** 2)


def exact_crossings(transfer):
    # Bisection on the analytic loop, apart from the sampled interpolation under test.
    grid = np.logspace(1, 9, 8001)
    above = np.abs(transfer(grid)) >= 1.0
    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        low, high = grid[k], grid[k + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if (abs(transfer(middle)) >= 1.0) == above[k]:
                low = middle
            else:
                high = middle
        found.append((180.0 + math.degrees(np.angle(transfer(low))), low))
    return found


@pytest.mark.parametrize("transfer, worst_index, margin, crossing", [
    (resonant_loop, 2, 43.01, 5.770e6),   # 112.2, 143.9 and 43.0 deg
    (notched_loop, 0, 31.85, 0.8333e6),   # 31.8, 154.2 and 109.6 deg
])
def test_phase_margin_takes_the_worst_of_three_crossings(transfer, worst_index, margin, crossing):
    crossings = exact_crossings(transfer)
    margins = [value for value, _ in crossings]
    assert len(crossings) == 3
    assert margins.index(min(margins)) == worst_index
    assert crossings[worst_index] == pytest.approx((margin, crossing), rel=1e-3)

    freq = np.logspace(1, 9, 801)
    pm, ugf = measure.phase_margin(freq, transfer(freq))
    assert pm == pytest.approx(margin, abs=0.1)
    assert ugf == pytest.approx(crossing, rel=2e-3)


@pytest.mark.parametrize("scale", [1e-3, 1e9])
def test_phase_margin_needs_a_crossing(scale):
    freq = np.logspace(0, 9, 91)
    with pytest.raises(MeasureError, match="unity"):
        measure.phase_margin(freq, scale * two_pole(freq, 1e3, 1e6, 1e5))


def test_phase_margin_rejects_positive_feedback():
    freq = np.logspace(0, 9, 451)
    with pytest.raises(MeasureError, match="negative feedback"):
        measure.phase_margin(freq, -two_pole(freq, 10.0, 1e6, 1e6))


@pytest.mark.parametrize("freq, loop, message", [
    ([1.0, 10.0, 5.0], [10, 1, 0.1], "increasing"),
    ([0.0, 10.0, 100.0], [10, 1, 0.1], "positive"),
    ([1.0, 10.0], [10, 1, 0.1], "points"),
    ([1.0, 10.0, 100.0], [10, math.nan, 0.1], "NaN"),
    ([1.0, 10.0, 100.0], None, "missing"),
])
def test_phase_margin_rejects_garbled_input(freq, loop, message):
    with pytest.raises(MeasureError, match=message):
        measure.phase_margin(freq, loop)


# WORST AND NOISE

@pytest.mark.parametrize("values", [(52.0, 48.0), (48.0, 52.0)])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "min") == 48.0
    assert measure.worst(values, "max") == 52.0


@pytest.mark.parametrize("values, sense, message", [
    ([], "max", "non-empty"),
    ([1.0, math.nan], "max", "NaN"),
    ([1.0, 2.0], "largest", "sense"),
    (None, "min", "missing"),
    (["a"], "min", "not numeric"),
])
def test_worst_rejects_garbled_input(values, sense, message):
    with pytest.raises(MeasureError, match=message):
        measure.worst(values, sense)


def test_noise_at_interpolates_log_log():
    freq = np.logspace(1, 6, 6)
    density = 100e-9 * np.sqrt(1e3 / freq)
    assert measure.noise_at(freq, density, 20e3) == pytest.approx(100e-9 / math.sqrt(20.0), rel=1e-12)
    assert measure.noise_at(freq, density, 1e4) == pytest.approx(100e-9 / math.sqrt(10.0), rel=1e-12)


@pytest.mark.parametrize("freq, density, f0, message", [
    ([1e3, 1e4, 1e5], [1e-8, 1e-8, 1e-8], 2e5, "outside"),
    ([1e3, 1e4, 1e5], [1e-8, 1e-8, 1e-8], 5e2, "outside"),
    ([1e3, 1e4, 1e5], [1e-8, -1e-8, 1e-8], 2e4, "positive"),
    ([1e3, 1e4, 1e5], [1e-8, 1e-8], 2e4, "points"),
    ([1e3, 1e4, 1e5], [1e-8, math.inf, 1e-8], 2e4, "NaN or inf"),
])
def test_noise_at_rejects_garbled_input(freq, density, f0, message):
    with pytest.raises(MeasureError, match=message):
        measure.noise_at(freq, density, f0)


# DISTORTION

def harmonic_record(levels, f0=100.0, periods=20, rate=100e3):
    t = np.arange(round(periods * rate / f0)) / rate
    y = 0.1 + 0.5 * np.sin(2 * np.pi * f0 * t)
    for order, dbc in levels.items():
        y += 0.5 * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * f0 * t + 0.3 * order)
    return t, y


@pytest.mark.parametrize("levels", [{2: -50.0, 3: -70.0}, {2: -70.0, 3: -50.0}])
def test_thd_sums_harmonic_powers(levels):
    # 10 log10(1e-5 + 1e-7), whichever harmonic is the larger.
    t, y = harmonic_record(levels)
    assert measure.thd_dbc(t, y, 100.0) == pytest.approx(-49.957, abs=0.005)


def test_thd_stops_at_the_last_harmonic():
    t, y = harmonic_record({2: -50.0, 11: -40.0})
    assert measure.thd_dbc(t, y, 100.0) == pytest.approx(-50.0, abs=0.005)
    assert measure.thd_dbc(t, y, 100.0, harmonics=11) == pytest.approx(10 * math.log10(1.1e-4), abs=0.005)


def test_thd_of_a_pure_sine():
    t, y = harmonic_record({})
    assert measure.thd_dbc(t, y, 100.0) < -120.0


def test_thd_needs_whole_periods():
    t, y = harmonic_record({3: -60.0}, periods=20.5)
    with pytest.raises(MeasureError, match="whole number"):
        measure.thd_dbc(t, y, 100.0)


def test_thd_needs_uniform_sampling():
    t, y = harmonic_record({3: -60.0})
    t = t.copy()
    t[100] += 0.1 * (t[1] - t[0])
    with pytest.raises(MeasureError, match="uniform"):
        measure.thd_dbc(t, y, 100.0)


def test_thd_needs_harmonics_below_nyquist():
    t, y = harmonic_record({3: -60.0}, rate=1e3)
    assert measure.thd_dbc(t, y, 100.0, harmonics=4) == pytest.approx(-60.0, abs=0.005)
    with pytest.raises(MeasureError, match="Nyquist"):
        measure.thd_dbc(t, y, 100.0, harmonics=5)


@pytest.mark.parametrize("t, y, f0, harmonics, message", [
    (None, [0.0, 1.0], 100.0, 10, "missing"),
    ([0.0, 1e-3], ["a", "b"], 100.0, 10, "not numeric"),
    ([0.0, 1e-3, 2e-3], [0.0, math.nan, 1.0], 100.0, 10, "NaN"),
    ([0.0], [0.0], 100.0, 10, "at least two"),
    ([0.0, 1e-3, 2e-3], [0.0, 1.0, 0.0], 100.0, 10, "shorter than one period"),
    ([0.0, 1e-3], [0.0, 1.0], 0.0, 10, "f0"),
    ([0.0, 1e-3], [0.0, 1.0], 100.0, 1, "harmonics"),
    ([0.0, 1e-3], [0.0, 1.0], 100.0, 2.5, "harmonics"),
    ([0.0, 1e-3], [0.0, 1.0], 100.0, True, "harmonics"),
])
def test_thd_rejects_garbled_input(t, y, f0, harmonics, message):
    with pytest.raises(MeasureError, match=message):
        measure.thd_dbc(t, y, f0, harmonics)


def test_thd_needs_a_fundamental():
    t, y = harmonic_record({})
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.thd_dbc(t, np.sin(2 * np.pi * 300.0 * t), 100.0)


# REJECTION

def test_rejection_is_gain_times_disturbance_over_output():
    freq = np.logspace(1, 5, 81)
    disturbance = np.full(freq.size, 1.0 + 0.0j)

    # The output rises 20 dB a decade from 1e-4 at 100 Hz, so at 1 kHz it is 1e-3 and the rejection 100 dB.
    output = 1e-4 * (freq / 100.0) * np.exp(0.3j)
    assert measure.rejection_db(freq, output, disturbance, 1e3, 100) == pytest.approx(100.0, abs=1e-6)
    assert measure.rejection_db(freq, output, disturbance, 2e3, 100) == pytest.approx(100.0 - 20 * math.log10(2), abs=1e-6)
    assert measure.rejection_db(freq, output, 0.5 * disturbance, 1e3, 100) == pytest.approx(100.0 - 20 * math.log10(2), abs=1e-6)


def test_rejection_of_amplitudes():
    assert measure.rejection_ratio_db(10e-3, 10e-6, 100) == pytest.approx(100.0, abs=1e-9)
    assert measure.rejection_ratio_db(10e-3, 20e-6, 100) == pytest.approx(100.0 - 20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("disturbance, output", [(10e-3, 0.0), (0.0, 1e-6), (None, 1e-6), (10e-3, math.nan)])
def test_rejection_of_amplitudes_rejects_garbled_input(disturbance, output):
    with pytest.raises(MeasureError):
        measure.rejection_ratio_db(disturbance, output, 100)


@pytest.mark.parametrize("freq, output, disturbance, f0, match", [
    (np.logspace(1, 5, 5), np.ones(5), np.ones(5), 2e5, "outside"),
    (np.logspace(1, 5, 5), np.ones(5), np.ones(4), 1e3, "points"),
    (np.logspace(1, 5, 5), np.zeros(5), np.ones(5), 1e3, "zero"),
    (np.logspace(1, 5, 5), None, np.ones(5), 1e3, "missing"),
    (np.logspace(1, 5, 5), [1, 1, math.nan, 1, 1], np.ones(5), 1e3, "NaN"),
    (np.logspace(5, 1, 5), np.ones(5), np.ones(5), 1e3, "increasing"),
])
def test_rejection_rejects_garbled_input(freq, output, disturbance, f0, match):
    with pytest.raises(MeasureError, match=match):
        measure.rejection_db(freq, output, disturbance, f0, 100)


# TONES

TONE_TIME = np.linspace(0.0, 10.5e-3, 210001)


def test_tone_amplitudes_of_the_period_average():
    t = TONE_TIME
    s = 0.2 + np.sin(2 * np.pi * 20.1e3 * t) + 1e-3 * np.cos(2 * np.pi * 100.0 * t + 0.3)

    # The average over one chop period scales a tone at f by sinc(f T), 0.005 at 20.1 kHz.
    tone, beat = measure.tone_amplitudes(t, s, [20.1e3, 100.0], 0.5e-3, 10.5e-3, period=PERIOD)
    assert tone == pytest.approx(abs(np.sinc(20.1e3 * PERIOD)), rel=1e-3)
    assert beat == pytest.approx(1e-3 * np.sinc(100.0 * PERIOD), rel=1e-3)

    # In the other order the amplitudes follow their frequencies.
    assert measure.tone_amplitudes(t, s, [100.0, 20.1e3], 0.5e-3, 10.5e-3, period=PERIOD) == pytest.approx(
        [beat, tone], rel=1e-9)


def test_chopped_tone_beats_down_to_the_difference():
    # A tone times a square wave at 20 kHz has 2/pi of its amplitude at the 100 Hz difference.
    t = TONE_TIME
    chop = np.where((t * 20e3) % 1.0 < 0.5, 1.0, -1.0)
    s = 2e-3 * np.sin(2 * np.pi * 20.1e3 * t) * chop
    _, beat = measure.tone_amplitudes(t, s, [20.1e3, 100.0], 0.5e-3, 10.5e-3, period=PERIOD)
    assert beat == pytest.approx(2e-3 * 2 / math.pi, rel=2e-3)


def test_tone_amplitudes_without_averaging():
    t = TONE_TIME
    s = 1.8 + 10e-3 * np.sin(2 * np.pi * 1e3 * t + 1.0)
    assert measure.tone_amplitudes(t, s, [1e3], 0.5e-3, 10.5e-3, period=None) == pytest.approx([10e-3], rel=1e-6)


@pytest.mark.parametrize("s, frequencies, start, match", [
    (None, [100.0], 0.5e-3, "missing"),
    (np.full(TONE_TIME.size, math.nan), [100.0], 0.5e-3, "NaN"),
    (np.zeros(TONE_TIME.size), [], 0.5e-3, "non-empty"),
    (np.zeros(TONE_TIME.size), [-100.0], 0.5e-3, "positive"),
    (np.zeros(TONE_TIME.size), [100.0, 150.0], 0.5e-3, "told apart"),
    (np.zeros(TONE_TIME.size), [50.0], 0.5e-3, "told apart"),
    (np.zeros(TONE_TIME.size), [100.0], 20e-6, "needs the record"),
])
def test_tone_amplitudes_reject_garbled_input(s, frequencies, start, match):
    with pytest.raises(MeasureError, match=match):
        measure.tone_amplitudes(TONE_TIME, s, frequencies, start, 10.5e-3, period=PERIOD)
