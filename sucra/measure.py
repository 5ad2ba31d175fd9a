import math
import numbers

import numpy as np


GRID_STEP = 0.1e-6  # period-average grid, s

# A distortion record may miss a whole number of signal periods by this share of one sample.
PERIOD_SLACK = 1e-3

# The fundamental must hold at least this share of the record's power.
FUNDAMENTAL_SHARE = 1e-12


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _array(name, values):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < 2:
        raise MeasureError(f"{name} needs at least two points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or inf")
    return array


def _complex_array(name, values):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name} must be one-dimensional with at least two points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or inf")
    return array


def _number(name, value):
    if value is None or isinstance(value, bool):
        raise MeasureError(f"{name} is missing or not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is NaN or inf")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0.0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _series(axis_name, axis, **signals):
    axis = _array(axis_name, axis)
    if not np.all(np.diff(axis) > 0.0):
        raise MeasureError(f"{axis_name} is not strictly increasing")
    arrays = []
    for name, values in signals.items():
        array = _array(name, values)
        if array.size != axis.size:
            raise MeasureError(f"{name} has {array.size} points but {axis_name} has {axis.size}")
        arrays.append(array)
    return (axis, *arrays)


def _window(t, start, stop):
    start = _number("start", start)
    stop = _number("stop", stop)
    if not start < stop:
        raise MeasureError(f"window start {start:g} is not before stop {stop:g}")

    # Window edges computed from sums of times may miss the record's ends by
    # rounding, so a slack of a billionth of the record is allowed.
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"window {start:g} to {stop:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    return max(start, t[0]), min(stop, t[-1])


# INTEGRATION

def _cumulative(t, s):
    areas = 0.5 * (s[1:] + s[:-1]) * np.diff(t)
    return np.concatenate(([0.0], np.cumsum(areas)))


def _integral_to(t, s, cumulative, x):
    """Exact integral of the piecewise-linear signal from t[0] to each x."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    index = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    value = np.interp(x, t, s)
    return cumulative[index] + 0.5 * (s[index] + value) * (x - t[index])


def window_mean(t, s, start, stop):
    t, s = _series("t", t, s=s)
    start, stop = _window(t, start, stop)
    cumulative = _cumulative(t, s)
    integral = _integral_to(t, s, cumulative, [start, stop])
    return float((integral[1] - integral[0]) / (stop - start))


def _period_means(t, s, grid, period):
    cumulative = _cumulative(t, s)
    return (_integral_to(t, s, cumulative, grid)
            - _integral_to(t, s, cumulative, grid - period)) / period


def period_average(t, s, period=50e-6, step=GRID_STEP):
    t, s = _series("t", t, s=s)
    period = _positive("period", period)
    step = _positive("step", step)
    span = t[-1] - t[0]
    if span < period:
        raise MeasureError(f"record of {span:g} s is shorter than one period of {period:g} s")
    count = int(math.floor((span - period) / step + 1e-9)) + 1
    grid = t[0] + period + step * np.arange(count)
    grid[-1] = min(grid[-1], t[-1])
    return grid, _period_means(t, s, grid, period)


# WAKE-UP AND SETTLING

def _last_entry(times, errors):
    """Earliest time from which every error is at or below zero, by linear crossing."""
    failing = np.nonzero(errors > 0.0)[0]
    if failing.size == 0:
        return times[0]
    last = failing[-1]
    if last == times.size - 1:
        return None
    before, after = errors[last], errors[last + 1]
    fraction = before / (before - after)
    return times[last] + fraction * (times[last + 1] - times[last])


def wake_time(t, s, t_enable, period=50e-6, tol=0.005, window=(300e-6, 400e-6)):
    t, s = _series("t", t, s=s)
    t_enable = _number("t_enable", t_enable)
    period = _positive("period", period)
    tol = _positive("tol", tol)
    try:
        first, last = window
    except (TypeError, ValueError):
        raise MeasureError(f"window must be a pair of times, got {window!r}") from None
    first = _number("window start", first)
    last = _number("window stop", last)

    end = t_enable + last
    final = window_mean(t, s, t_enable + first, end)
    if final == 0.0:
        raise MeasureError("final value is zero, so a relative tolerance has no meaning")

    # The grid of period averages runs from enable (or the first whole period)
    # to the end of the final window, which is always its last point.
    step = GRID_STEP
    begin = max(t_enable, t[0] + period)
    if begin >= end:
        raise MeasureError("no whole period of record lies between enable and the end of the window")
    grid = np.arange(begin, end, step)
    grid = np.append(grid[grid < end - 1e-3 * step], end)
    errors = np.abs(_period_means(t, s, grid, period) - final) - tol * abs(final)

    settled = _last_entry(grid, errors)
    if settled is None:
        raise MeasureError(
            f"period average never settles within {100 * tol:g}% of the final value {final:g}")
    return float(settled - t_enable)


# The final value is given, because a record's own end shows only where the record stopped.
def settle_time(t, x, t_ref, final, tol=0.05):
    t, x = _series("t", t, x=x)
    t_ref = _number("t_ref", t_ref)
    tol = _positive("tol", tol)
    if not t[0] <= t_ref < t[-1]:
        raise MeasureError(f"t_ref {t_ref:g} lies outside the record {t[0]:g} to {t[-1]:g}")
    final = _number("final", final)
    if final == 0.0:
        raise MeasureError("final value is zero, so a relative tolerance has no meaning")

    after = t > t_ref
    times = np.concatenate(([t_ref], t[after]))
    values = np.concatenate(([np.interp(t_ref, t, x)], x[after]))
    errors = np.abs(values - final) - tol * abs(final)
    settled = _last_entry(times, errors)
    if settled is None:
        raise MeasureError(f"signal never settles within {100 * tol:g}% of the final value {final:g}")
    return float(settled - t_ref)


def settled_level(t, x, start, stop, expected, spread=0.30, drift=0.005):
    """Mean over a late window of a signal that must have settled near an expected value."""
    t, x = _series("t", t, x=x)
    expected = _positive("expected", expected)
    spread = _positive("spread", spread)
    drift = _positive("drift", drift)
    start, stop = _window(t, start, stop)
    level = window_mean(t, x, start, stop)
    if abs(level - expected) > spread * expected:
        raise MeasureError(f"the settled level {level:.4g} is not within {100 * spread:g}% of {expected:.4g}")

    # Both halves of the window agree, or the signal is still moving.
    middle = 0.5 * (start + stop)
    first = window_mean(t, x, start, middle)
    second = window_mean(t, x, middle, stop)
    if abs(second - first) > drift * abs(level):
        raise MeasureError(f"the level moves from {first:.4g} to {second:.4g} within the window {start:g} to {stop:g}")
    return level


# EDGES

def rising_edge(t, x, level):
    """Time at which a signal that starts below level crosses it once and stays above."""
    t, x = _series("t", t, x=x)
    level = _number("level", level)
    if x[0] >= level:
        raise MeasureError(f"signal starts at {x[0]:g}, not below {level:g}")
    above = x >= level
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise MeasureError(f"signal never rises through {level:g}")
    if crossings.size > 1:
        raise MeasureError(
            f"signal crosses {level:g} {crossings.size} times, first at {t[crossings[0] + 1]:g} s")
    k = crossings[0]
    fraction = (level - x[k]) / (x[k + 1] - x[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]))


# STATIC FIGURES

def gain(final, vin):
    final = _number("final", final)
    vin = _number("vin", vin)
    if vin == 0.0:
        raise MeasureError("input voltage is zero")
    return final / vin


def input_offset(t, s, start, stop, gain=100):
    gain = _positive("gain", gain)
    return abs(window_mean(t, s, start, stop)) / gain


def ripple(t, s, start, stop, period=50e-6):
    t, s = _series("t", t, s=s)
    start, stop = _window(t, start, stop)
    period = _positive("period", period)
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"window {start:g} to {stop:g} holds no whole period of {period:g} s")

    largest = 0.0
    for k in range(count):
        left = start + k * period
        right = min(left + period, t[-1])
        inside = s[(t > left) & (t < right)]
        edges = np.interp([left, right], t, s)
        values = np.concatenate((inside, edges))
        largest = max(largest, float(values.max() - values.min()))
    return largest


def ripple_per_period(t, s, start, count, period=50e-6):
    """Peak-to-peak of each of count whole periods from start."""
    count = int(count)
    if count < 1:
        raise MeasureError(f"asked for {count} periods")
    return np.array([ripple(t, s, start + k * period, start + (k + 1) * period, period=period)
                     for k in range(count)])


def rising_edges(t, x, level):
    """Times of every rise through level, by linear crossing."""
    t, x = _series("t", t, x=x)
    level = _number("level", level)
    below = x < level
    rises = np.nonzero(below[:-1] & ~below[1:])[0]
    if rises.size == 0:
        raise MeasureError(f"signal never rises through {level:g}")
    fraction = (level - x[rises]) / (x[rises + 1] - x[rises])
    return t[rises] + fraction * (t[rises + 1] - t[rises])


def decay_factor(values, floor):
    """Per-step factor a of a sequence that falls as (1 - a) a step, fitted over the steps above floor."""
    values = np.asarray(values, dtype=float)
    floor = _positive("floor", floor)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("a decay needs a sequence of at least three finite values")
    above = np.nonzero(values <= floor)[0]
    count = values.size if above.size == 0 else above[0]
    if count < 3:
        raise MeasureError(f"only {count} values lie above the floor {floor:g}, too few for a decay")
    if np.any(values[:count] <= 0.0):
        raise MeasureError("a decay needs positive values")
    slope = np.polyfit(np.arange(count), np.log(values[:count]), 1)[0]
    return float(1.0 - math.exp(slope))


def mean_power(t, v, i, start, stop):
    t, v, i = _series("t", t, v=v, i=i)
    return window_mean(t, v * i, start, stop)


def mean_current(t, i, start, stop):
    return window_mean(t, i, start, stop)


def worst(values, sense):
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', got {sense!r}")
    if values is None:
        raise MeasureError("values are missing")
    try:
        array = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"values are not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("values must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError("values contain NaN or inf")
    return float(array.max() if sense == "max" else array.min())


# FREQUENCY DOMAIN

def _spectrum(freq, name, values):
    freq = _array("freq", freq)
    values = _complex_array(name, values)
    if values.size != freq.size:
        raise MeasureError(f"{name} has {values.size} points but freq has {freq.size}")
    if freq[0] <= 0.0 or not np.all(np.diff(freq) > 0.0):
        raise MeasureError("freq must be positive and strictly increasing")
    return freq, values


def phase_margin(freq, loop):
    freq, loop = _spectrum(freq, "loop", loop)
    magnitude = np.abs(loop)
    if np.real(loop[0]) <= 0.0:
        raise MeasureError("loop gain at the lowest frequency is not positive, so the loop is not negative feedback")
    if np.any(magnitude == 0.0):
        raise MeasureError("loop gain is exactly zero at some frequency")

    # Every crossing counts, because a loop that dips under unity and rises again can be worst at a later one.
    above = magnitude >= 1.0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never crosses unity in the swept range")

    log_f = np.log(freq)
    log_m = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    margins = []
    for k in crossings:
        fraction = log_m[k] / (log_m[k] - log_m[k + 1])
        frequency = math.exp(log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
        margins.append((180.0 + phase[k] + fraction * (phase[k + 1] - phase[k]), frequency))
    margin, frequency = min(margins)
    return float(margin), float(frequency)


def rejection_ratio_db(disturbance, output, gain):
    """Input-referred rejection of two amplitudes: gain times the disturbance over the output, in dB."""
    disturbance = _positive("disturbance", disturbance)
    output = _positive("output", output)
    gain = _positive("gain", gain)
    return 20.0 * math.log10(gain * disturbance / output)


def rejection_db(freq, output, disturbance, f0, gain):
    """Input-referred rejection at f0: gain times the disturbance over the output, in dB."""
    freq, output = _spectrum(freq, "output", output)
    _, disturbance = _spectrum(freq, "disturbance", disturbance)
    f0 = _positive("f0", f0)
    gain = _positive("gain", gain)
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"f0 {f0:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(disturbance == 0.0) or np.any(output == 0.0):
        raise MeasureError("the disturbance or the output is exactly zero, so there is no ratio to take")
    ratio = np.abs(gain * disturbance / output)
    return float(20.0 * np.interp(math.log(f0), np.log(freq), np.log10(ratio)))


def noise_at(freq, density, f0):
    freq, density = _series("freq", freq, density=density)
    f0 = _positive("f0", f0)
    if freq[0] <= 0.0 or np.any(density <= 0.0):
        raise MeasureError("freq and density must be positive for log-log interpolation")
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"f0 {f0:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(f0), np.log(freq), np.log(density))))


# TONES

def tone_amplitudes(t, s, frequencies, start, stop, period=50e-6, step=GRID_STEP):
    """Amplitude at each frequency of the period-averaged signal over a window, from a least-squares fit
    of a constant and one sinusoid at each frequency. With period None the signal is taken as it is."""
    t, s = _series("t", t, s=s)
    start, stop = _window(t, start, stop)
    step = _positive("step", step)
    if frequencies is None or isinstance(frequencies, (str, bytes)) or len(frequencies) == 0:
        raise MeasureError("frequencies must be a non-empty list")
    frequencies = [_positive("frequency", value) for value in frequencies]

    # Tones closer than one cycle over the window, to each other or to DC, cannot be told apart.
    resolution = (1.0 - 1e-9) / (stop - start)
    spaced = sorted([0.0] + frequencies)
    if min(np.diff(spaced)) < resolution:
        raise MeasureError(f"the frequencies {frequencies} cannot be told apart within {stop - start:g} s")

    # GRID
    count = int(math.floor((stop - start) / step + 1e-9)) + 1
    grid = start + step * np.arange(count)
    if period is None:
        values = np.interp(grid, t, s)
    else:
        period = _positive("period", period)
        if start - period < t[0] - 1e-9 * (t[-1] - t[0]):
            raise MeasureError(f"the period average at {start:g} needs the record from {start - period:g}")
        values = _period_means(t, s, grid, period)

    # FIT
    columns = [np.ones(count)]
    for frequency in frequencies:
        columns += [np.cos(2.0 * math.pi * frequency * grid), np.sin(2.0 * math.pi * frequency * grid)]
    weights, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return [float(math.hypot(weights[1 + 2 * k], weights[2 + 2 * k])) for k in range(len(frequencies))]


# DISTORTION

def thd_dbc(t, y, f0, harmonics=10):
    t, y = _series("t", t, y=y)
    f0 = _positive("f0", f0)
    if isinstance(harmonics, bool) or not isinstance(harmonics, numbers.Integral) or harmonics < 2:
        raise MeasureError(f"harmonics must be an integer of at least 2, got {harmonics!r}")

    # UNIFORM SAMPLING
    step = (t[-1] - t[0]) / (t.size - 1)
    if np.max(np.abs(np.diff(t) - step)) > 1e-6 * step:
        raise MeasureError("t is not uniformly sampled")

    # WHOLE PERIODS
    # N samples span N steps, since the sample after the last starts the next period.
    samples_per_period = 1.0 / (f0 * step)
    periods = round(t.size / samples_per_period)
    if periods < 1:
        raise MeasureError(f"record of {t.size} samples is shorter than one period of {f0:g} Hz")
    if abs(t.size - periods * samples_per_period) > PERIOD_SLACK:
        raise MeasureError(f"record holds {t.size / samples_per_period:.6f} periods of {f0:g} Hz,"
                           " not a whole number")
    if harmonics * periods >= t.size / 2:
        raise MeasureError(f"harmonic {harmonics} at {harmonics * f0:g} Hz is not below"
                           f" the Nyquist frequency {0.5 / step:g} Hz")

    # SPECTRUM
    power = np.abs(np.fft.rfft(y - y.mean())) ** 2
    fundamental = power[periods]
    if not fundamental > FUNDAMENTAL_SHARE * power.sum():
        raise MeasureError(f"the record has no fundamental at {f0:g} Hz")
    distortion = power[periods * np.arange(2, harmonics + 1)].sum()
    if distortion == 0.0:
        return -math.inf
    return float(10.0 * math.log10(distortion / fundamental))
