import math

import numpy as np
import pytest

from sucra import parameters
from sucra.measure import MeasureError


def two_poles(freq, slow, fast, gain=-100.0, zero=None):
    s = 1j * freq
    lead = 1.0 if zero is None else 1 + s / zero
    return gain * lead / ((1 + s / slow) * (1 + s / fast))


FREQ = np.logspace(2, 6, 161)


# LOOP AT GAIN 100

@pytest.mark.parametrize("slow, fast", [(10e3, 650e3), (8e3, 40e3), (12e3, 200e3)])
def test_closed_loop_finds_both_poles(slow, fast):
    found = parameters.closed_loop(FREQ, two_poles(FREQ, slow, fast))
    assert found["f_slow"] == pytest.approx(slow, rel=1e-3)
    assert found["f_fast"] == pytest.approx(fast, rel=1e-3)
    assert found["t_zero"] == pytest.approx(0.0, abs=1e-10)
    assert found["peaking_db"] == 0.0


@pytest.mark.parametrize("slow, fast, zero", [(4.6e3, 190e3, 170e3), (10e3, 200e3, 360e3), (5e3, 60e3, 30e3)])
def test_closed_loop_fits_a_loop_shaped_by_a_zero(slow, fast, zero):
    found = parameters.closed_loop(FREQ, two_poles(FREQ, slow, fast, zero=zero))
    assert found["f_slow"] == pytest.approx(slow, rel=1e-3)
    assert found["f_fast"] == pytest.approx(fast, rel=1e-3)
    assert found["t_zero"] == pytest.approx(1 / (2 * math.pi * zero), rel=1e-3)


def test_closed_loop_keeps_the_sign_of_a_right_half_plane_zero():
    found = parameters.closed_loop(FREQ, two_poles(FREQ, 10e3, 200e3, zero=-150e3))
    assert found["t_zero"] == pytest.approx(-1 / (2 * math.pi * 150e3), rel=1e-3)


def test_closed_loop_three_db_frequency_with_a_far_pole():
    found = parameters.closed_loop(FREQ, two_poles(FREQ, 10e3, 5e6))
    assert found["f3db"] == pytest.approx(10e3, rel=0.005)


def test_closed_loop_fails_when_no_second_pole_shows():
    with pytest.raises(MeasureError, match="no two stable poles"):
        parameters.closed_loop(FREQ, -100.0 / (1 + 1j * FREQ / 10e3))


def test_closed_loop_needs_points_in_its_band():
    freq = np.logspace(2, 6, 9)
    with pytest.raises(MeasureError, match="fewer than 8 points"):
        parameters.closed_loop(freq, two_poles(freq, 10e3, 200e3))


def test_closed_loop_rejects_a_peaking_loop():
    s = 1j * 2 * math.pi * FREQ
    natural = 2 * math.pi * 10e3
    response = 100 * natural ** 2 / (s ** 2 + 2 * 0.3 * natural * s + natural ** 2)
    with pytest.raises(MeasureError, match="peaks"):
        parameters.closed_loop(FREQ, response)


def test_closed_loop_rejects_a_response_that_never_falls():
    with pytest.raises(MeasureError, match="never falls"):
        parameters.closed_loop(FREQ, np.full(FREQ.size, 100.0 + 0j))


@pytest.mark.parametrize("response", [None, ["a", "b"], np.full(FREQ.size - 1, 1.0 + 0j)])
def test_closed_loop_rejects_garbled_input(response):
    with pytest.raises(MeasureError):
        parameters.closed_loop(FREQ, response)


# STATIC CURVE

def test_static_curve_recovers_its_terms():
    x = np.linspace(-8e-3, 8e-3, 161)
    y = 2e-4 + 99.5 * x + 3.0 * x ** 2 - 200.0 * x ** 3
    found = parameters.static_curve(x[::-1], y[::-1], 0.6)
    assert found["gain"] == pytest.approx(99.5, rel=1e-6)
    assert found["poly2"] == pytest.approx(3.0, rel=1e-3)
    assert found["poly3"] == pytest.approx(-200.0, rel=1e-3)


def test_static_curve_rejects_a_falling_curve():
    x = np.linspace(-8e-3, 8e-3, 161)
    with pytest.raises(MeasureError, match="falls"):
        parameters.static_curve(x, -100.0 * x, 0.6)


def test_static_curve_needs_points_in_its_span():
    x = np.linspace(-8e-3, 8e-3, 5)
    with pytest.raises(MeasureError, match="fewer than 10"):
        parameters.static_curve(x, 100.0 * x, 0.6)


# LARGE STEPS

def ramp_record(rise, fall):
    t = np.linspace(0.0, 100e-6, 5001)
    s = np.where(t < 20e-6, 0.0, np.minimum(rise * (t - 20e-6), 1.0))
    s = np.where(t < 60e-6, s, np.maximum(1.0 - fall * (t - 60e-6), -0.5))
    return t, s


@pytest.mark.parametrize("rise, fall", [(0.1e6, 0.05e6), (0.05e6, 0.1e6)])
def test_slew_takes_each_edge_apart(rise, fall):
    t, s = ramp_record(rise, fall)
    assert parameters.slew(t, s, 10e-6, 55e-6, "rise") == pytest.approx(rise, rel=0.01)
    assert parameters.slew(t, s, 55e-6, 99e-6, "fall") == pytest.approx(fall, rel=0.01)


def test_slew_fails_on_a_flat_window():
    t, s = ramp_record(0.1e6, 0.1e6)
    with pytest.raises(MeasureError, match="does not rise"):
        parameters.slew(t, s, 0.0, 15e-6, "rise")


def test_slew_rejects_an_unknown_sense():
    t, s = ramp_record(0.1e6, 0.1e6)
    with pytest.raises(MeasureError, match="sense"):
        parameters.slew(t, s, 10e-6, 55e-6, "up")


@pytest.mark.parametrize("level", [0.86, -0.89])
def test_plateau_is_the_mean_of_a_held_level(level):
    t = np.linspace(0.0, 100e-6, 1001)
    s = level + 2e-3 * np.sin(2 * math.pi * t / 50e-6)
    assert parameters.plateau(t, s, 50e-6, 100e-6, 10e-3) == pytest.approx(level, abs=1e-5)


def test_plateau_fails_on_an_output_still_moving():
    t = np.linspace(0.0, 100e-6, 1001)
    s = -0.89 + 0.3 * np.exp(-t / 20e-6)
    assert parameters.plateau(t, s, 90e-6, 100e-6, 10e-3) == pytest.approx(-0.887, abs=1e-3)
    with pytest.raises(MeasureError, match="holds no level"):
        parameters.plateau(t, s, 40e-6, 50e-6, 10e-3)


def test_release_time_constant():
    t = np.linspace(0.0, 40e-6, 2001)
    out = 1.4 * np.exp(-t / 16e-6)
    assert parameters.release(t, out, 2e-6, 30e-6) == pytest.approx(16e-6, rel=1e-6)


def test_release_rejects_a_rising_output():
    t = np.linspace(0.0, 40e-6, 2001)
    with pytest.raises(MeasureError, match="does not decay"):
        parameters.release(t, 0.1 + t * 1e4, 2e-6, 30e-6)


# START-UP AND RECOVERY

def test_crossing_is_the_first_rise_after_the_given_time():
    t = np.linspace(0.0, 10e-6, 1001)
    x = np.where((t > 2e-6) & (t < 3e-6), 1.8, 0.0) + np.where(t > 6e-6, 1.8 * (t - 6e-6) / 1e-6, 0.0)
    assert parameters.crossing(t, np.minimum(x, 1.8), 0.9, 4e-6) == pytest.approx(6.5e-6, abs=2e-8)


def test_crossing_fails_when_the_signal_never_rises():
    t = np.linspace(0.0, 10e-6, 101)
    with pytest.raises(MeasureError, match="never rises"):
        parameters.crossing(t, np.zeros(t.size), 0.9, 0.0)


def test_bias_time_constant_of_an_exponential_rise():
    t = np.linspace(0.0, 60e-6, 30001)
    current = np.where(t < 10e-6, 0.0, 1e-6 * (1 - np.exp(-(t - 10e-6) / 0.6e-6)))
    assert parameters.bias_time_constant(t, current, 10e-6, 1e-6) == pytest.approx(0.6e-6, rel=0.01)


@pytest.mark.parametrize("state, final", [(0.3, 0.0), (0.3, 0.5), (-0.2, 0.4)])
def test_recovery_finds_when_and_where_the_loop_takes_over(state, final):
    tau = 15.6e-6
    t = np.linspace(0.0, 160e-6, 16001)
    leave = 22e-6
    tail = final + (state - final) * np.exp(-(t - leave) / tau)
    s = np.where(t < 12e-6, -0.5, np.where(t <= leave, -0.89, np.maximum(tail, -0.89 + 0.2)))
    found = parameters.recovery(t, s, 18e-6, tau)
    assert found["t_leave"] == pytest.approx(leave, abs=0.02e-6)
    assert found["y_recover"] == pytest.approx(state, abs=2e-3)


def test_recovery_with_a_zero_returns_the_slow_state():
    # The output's tail carries 1 - lead of the slow state's distance from the final value.
    tau, lead, state, final, leave = 15.6e-6, 0.2, 0.3, 0.5, 22e-6
    t = np.linspace(0.0, 160e-6, 16001)
    tail = final + (1 - lead) * (state - final) * np.exp(-(t - leave) / tau)
    s = np.where(t <= leave, -0.89, tail)
    found = parameters.recovery(t, s, 18e-6, tau, lead=lead)
    assert found["y_recover"] == pytest.approx(state, abs=2e-3)
    assert parameters.recovery(t, s, 18e-6, tau)["y_recover"] == pytest.approx(final + 0.8 * (state - final), abs=2e-3)


def test_recovery_rejects_a_zero_below_the_slow_pole():
    t = np.linspace(0.0, 160e-6, 1601)
    with pytest.raises(MeasureError, match="at or below the slow pole"):
        parameters.recovery(t, np.where(t < 22e-6, -0.89, 0.0), 18e-6, 15e-6, lead=1.2)


def test_recovery_needs_the_tail_in_the_record():
    t = np.linspace(0.0, 60e-6, 601)
    s = np.where(t < 22e-6, -0.89, 0.0)
    with pytest.raises(MeasureError, match="record ends"):
        parameters.recovery(t, s, 18e-6, 15e-6)




# RIPPLE

def chopped_record(height, spikes=0.0, level=0.2, periods=4, step=20e-9):
    # Uneven steps, as a simulator takes them, with spikes of alternating sign at every chop edge.
    t = np.cumsum(np.tile([step, 3 * step], round(periods * 50e-6 / (4 * step)) + 1))
    t = np.concatenate(([0.0], t[t <= periods * 50e-6]))
    phase = np.mod(t / 50e-6, 1.0)
    s = level + height * np.where(phase < 0.5, 2 * phase - 0.5, 1.5 - 2 * phase)
    edge = np.minimum(phase, np.abs(phase - 0.5))
    s += spikes * np.where(edge < 0.01, np.where(phase < 0.25, -1.0, 1.0), 0.0)
    return t, s


@pytest.mark.parametrize("height", [0.03, -0.06])
def test_triangle_keeps_its_height_and_sign(height):
    t, s = chopped_record(height)
    assert parameters.triangle(t, s, 50e-6, 150e-6) == pytest.approx(height, rel=1e-3)


def test_triangle_is_not_the_spikes():
    # Spikes 0.5 us long lift the peak-to-peak by more than twice their height, the fit by a fifth of it.
    t, s = chopped_record(0.01, spikes=0.012)
    assert measure_ripple(t, s) > 0.033
    assert parameters.triangle(t, s, 50e-6, 150e-6) == pytest.approx(0.01, abs=0.0025)


def test_triangle_needs_a_whole_period():
    t, s = chopped_record(0.03)
    with pytest.raises(MeasureError, match="no whole period"):
        parameters.triangle(t, s, 50e-6, 80e-6)


def measure_ripple(t, s):
    from sucra import measure
    return measure.ripple(t, s, 50e-6, 150e-6)


# TRACES

def test_average_difference_of_two_records():
    # A constant step of 10 mV, and a sine that the period average removes.
    t = np.linspace(0.0, 400e-6, 20001)
    other = np.linspace(0.0, 400e-6, 8001)
    s = 0.5 * (1 - np.exp(-t / 16e-6))
    moved = 0.5 * (1 - np.exp(-other / 16e-6)) + 0.01 + 0.2 * np.sin(2 * math.pi * other / 50e-6)
    found = parameters.average_difference_rms(t, s, other, moved, 100e-6, 300e-6)
    assert found == pytest.approx(0.01, rel=1e-3)
    assert parameters.average_difference_rms(other, moved, t, s, 100e-6, 300e-6) == pytest.approx(found)


def test_average_difference_weighs_the_window_only():
    t = np.linspace(0.0, 400e-6, 40001)
    late = np.where(t > 250e-6, 0.02, 0.0)
    assert parameters.average_difference_rms(t, late, t, 0 * t, 100e-6, 200e-6) == 0.0
    found = parameters.average_difference_rms(t, late, t, 0 * t, 300e-6, 400e-6 - 1e-9)
    assert found == pytest.approx(0.02, rel=1e-3)


def test_average_difference_needs_a_period_before_the_window():
    t = np.linspace(0.0, 400e-6, 4001)
    with pytest.raises(MeasureError, match="need"):
        parameters.average_difference_rms(t, 0 * t, t, 0 * t, 20e-6, 200e-6)
    with pytest.raises(MeasureError, match="not before"):
        parameters.average_difference_rms(t, 0 * t, t, 0 * t, 200e-6, 100e-6)
