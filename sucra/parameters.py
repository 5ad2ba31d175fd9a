import math

import numpy as np

from sucra.measure import (GRID_STEP, MeasureError, _array, _number, _period_means, _positive, _series,
                           _spectrum, settle_time, window_mean)


# LOOP AT GAIN 100
# The poles and zero are fitted up to this multiple of the -3 dB frequency, far enough for a fast pole
# near 20 times the slow one to show, and short of the feed-through near unity gain.
BAND = 30.0

# Sanathanan-Koerner passes of the fit, each weighted by the last denominator.
PASSES = 8


def closed_loop(freq, response):
    """-3 dB frequency, peaking, the two real poles and the zero's time constant of a closed-loop response."""
    freq, response = _spectrum(freq, "response", response)

    # Normalised to the lowest frequency, which lies far below the band.
    normal = response / response[0]
    magnitude = np.abs(normal)
    below = np.nonzero(magnitude < 1.0 / math.sqrt(2.0))[0]
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB in the swept range")
    k = below[0]
    if k == 0:
        raise MeasureError("the response is already 3 dB down at the lowest frequency")
    target = math.log(1.0 / math.sqrt(2.0))
    fraction = (math.log(magnitude[k - 1]) - target) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    f3db = math.exp(math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1])))
    peaking = 20.0 * math.log10(max(1.0, float(magnitude.max())))

    slow, fast, t_zero = _poles_and_zero(freq, response, BAND * f3db)
    return {"f3db": f3db, "peaking_db": peaking, "f_slow": slow, "f_fast": fast, "t_zero": t_zero}


def _poles_and_zero(freq, response, highest):
    """Two real poles and a zero fitted to the response up to the given frequency."""
    # H (1 + a1 s + a2 s^2) = b0 + b1 s with s = j f is linear in its four coefficients.
    inside = freq <= highest
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"fewer than 8 points of the response lie below {highest:g} Hz")
    s = 1j * freq[inside]
    h = response[inside]
    weight = np.ones(s.size)
    for _ in range(PASSES):
        rows = np.column_stack((s * h, s * s * h, -np.ones(s.size), -s)) * weight[:, None]
        right = -h * weight
        (first, second, level, lead), *_ = np.linalg.lstsq(
            np.vstack((rows.real, rows.imag)), np.concatenate((right.real, right.imag)), rcond=None)
        weight = 1.0 / np.abs(1.0 + first * s + second * s * s)

    # POLES
    if first <= 0.0 or second <= 0.0:
        raise MeasureError(f"the fitted response has no two stable poles below {highest:g} Hz")
    discriminant = first * first - 4.0 * second
    if discriminant < 0.0:
        raise MeasureError("the loop peaks: its two poles are complex, which the model's real poles can't represent")
    root = math.sqrt(discriminant)

    # ZERO
    # b1 / b0 is 1 / f_zero in Hz, so a zero far above the band gives a time constant near zero.
    return float(2.0 / (first + root)), float(2.0 / (first - root)), float(lead / level / (2.0 * math.pi))


# STATIC CURVE

def static_curve(x, y, span):
    """Gain and the second- and third-order terms of the closed-loop curve within |y| <= span."""
    x, y = _sorted(x, y)
    x, y = _series("x", x, y=y)
    span = _positive("span", span)
    inside = np.abs(y - np.interp(0.0, x, y)) <= span
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than 10 points of the curve lie within {span:g} V")
    cubic, square, linear, _ = np.polyfit(x[inside], y[inside], 3)
    if linear <= 0.0:
        raise MeasureError(f"the curve falls with the input (slope {linear:g})")
    return {"gain": float(linear), "poly2": float(square), "poly3": float(cubic)}


def _sorted(x, y):
    x = _array("x", x)
    y = _array("y", y)
    if x.size != y.size:
        raise MeasureError(f"y has {y.size} points but x has {x.size}")
    order = np.argsort(x)
    return x[order], y[order]


# LARGE STEPS

def slew(t, s, start, stop, sense, width=1e-6):
    """Fastest change of the output over any interval of the given width inside the window."""
    t, s = _series("t", t, s=s)
    width = _positive("width", width)
    if sense not in ("rise", "fall"):
        raise MeasureError(f"sense must be 'rise' or 'fall', got {sense!r}")
    if not t[0] <= start < stop - width <= t[-1] - width:
        raise MeasureError(f"window {start:g} to {stop:g} does not fit the record {t[0]:g} to {t[-1]:g}")
    grid = np.arange(start, stop - width, width / 10.0)
    change = (np.interp(grid + width, t, s) - np.interp(grid, t, s)) / width
    value = float(change.max() if sense == "rise" else -change.min())
    if value <= 0.0:
        raise MeasureError(f"the output does not {sense} between {start:g} and {stop:g}")
    return value


def plateau(t, s, start, stop, spread):
    """Mean of a level that the output holds within the given spread over the window."""
    t, s = _series("t", t, s=s)
    spread = _positive("spread", spread)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than 10 points between {start:g} and {stop:g}")
    moved = float(np.ptp(s[inside]))
    if moved > spread:
        raise MeasureError(f"the output moves by {moved * 1e3:.3g} mV between {start:g} and {stop:g}, "
                           f"more than {spread * 1e3:.3g} mV, so it holds no level there")
    return window_mean(t, s, start, stop)


def release(t, out, start, stop):
    """Time constant of the released output's decay toward VSS, from a log-linear fit."""
    t, out = _series("t", t, out=out)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than 10 points between {start:g} and {stop:g}")
    if np.any(out[inside] <= 0.0):
        raise MeasureError("the released output reaches VSS inside the fit window")
    slope, _ = np.polyfit(t[inside], np.log(out[inside]), 1)
    if slope >= 0.0:
        raise MeasureError("the released output does not decay")
    return float(-1.0 / slope)


# START-UP AND RECOVERY

def crossing(t, x, level, after):
    """First upward crossing of level after the given time, by linear interpolation."""
    t, x = _series("t", t, x=x)
    level = _number("level", level)
    index = np.nonzero((t[:-1] >= after) & (x[:-1] < level) & (x[1:] >= level))[0]
    if index.size == 0:
        raise MeasureError(f"the signal never rises through {level:g} after {after:g}")
    k = index[0]
    return float(t[k] + (level - x[k]) / (x[k + 1] - x[k]) * (t[k + 1] - t[k]))


def bias_time_constant(t, current, t_enable, final):
    """Start-up time constant, from the time to come within 5% of the settled current."""
    return settle_time(t, current, t_enable, final, tol=0.05) / math.log(20.0)


def recovery(t, s, t_ready, tau_slow, lead=0.0, margin=0.05, span=(25e-6, 75e-6)):
    """When the loop takes OUT from the lower clamp, and its slow state at that moment."""
    t, s = _series("t", t, s=s)
    tau_slow = _positive("tau_slow", tau_slow)
    lead = _number("lead", lead)
    if not lead < 1.0:
        raise MeasureError(f"the zero lies at or below the slow pole (lead {lead:g}), so no slow state leads the tail")
    after = t >= t_ready
    if np.count_nonzero(after) < 10:
        raise MeasureError(f"the record ends before READY at {t_ready:g}")

    # The last moment after READY at which OUT sits at its lowest level.
    bottom = float(s[after].min())
    low = np.nonzero(after & (s <= bottom + margin))[0]
    leave = float(t[low[-1]])
    if leave + span[1] > t[-1]:
        raise MeasureError(f"the record ends before the tail {span[1]:g} after the loop takes OUT")

    # The tail decays with the slow pole, and its amplitude extrapolated back to the moment of leaving
    # gives the state. A zero carries the share lead = t_zero / tau_slow of the state past the slow pole,
    # so the tail holds only 1 - lead of it.
    final = window_mean(t, s, t[-1] - 10e-6, t[-1])
    inside = (t >= leave + span[0]) & (t <= leave + span[1])
    basis = np.exp(-(t[inside] - leave) / tau_slow)
    amplitude = float(np.dot(basis, s[inside] - final) / np.dot(basis, basis))
    return {"t_leave": leave, "y_recover": final + amplitude / (1.0 - lead), "final": final}


# RIPPLE
# The model's triangle is lowest at each CK1 rising edge, at whole periods from zero, and highest
# half a period later.

def triangle(t, s, start, stop, period=50e-6):
    """Signed peak-to-peak of the triangle that best fits the output, positive when it rises while CK1 is high."""
    t, s = _series("t", t, s=s)
    period = _positive("period", period)
    inside = (t >= start) & (t <= stop)
    if stop - start < period or np.count_nonzero(inside) < 20:
        raise MeasureError(f"the window {start:g} to {stop:g} holds no whole period of record")

    # Least squares of a constant and the unit triangle, weighted by each sample's share of time,
    # since the simulator's steps are not uniform.
    t, s = t[inside], s[inside]
    weight = np.gradient(t)
    phase = np.mod(t / period, 1.0)
    shape = np.where(phase < 0.5, 2.0 * phase - 0.5, 1.5 - 2.0 * phase)
    columns = np.column_stack((np.ones(t.size), shape)) * np.sqrt(weight)[:, None]
    (_, height), *_ = np.linalg.lstsq(columns, s * np.sqrt(weight), rcond=None)
    return float(height)


# TRACES

def average_difference_rms(t, s, t_other, s_other, start, stop, period=50e-6):
    """RMS difference of the period averages of two records over a window."""
    t, s = _series("t", t, s=s)
    t_other, s_other = _series("t_other", t_other, s_other=s_other)
    period = _positive("period", period)
    if not start < stop:
        raise MeasureError(f"window start {start:g} is not before stop {stop:g}")
    for name, axis in (("t", t), ("t_other", t_other)):
        if start - period < axis[0] or stop > axis[-1]:
            raise MeasureError(f"{name} does not hold {start - period:g} to {stop:g}, "
                               "which the period averages of the window need")
    grid = np.arange(start, stop, GRID_STEP)
    difference = _period_means(t, s, grid, period) - _period_means(t_other, s_other, grid, period)
    return float(np.sqrt(np.mean(difference * difference)))
