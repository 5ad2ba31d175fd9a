import math

import numpy as np

from sucra.measure import (MeasureError, _array, _number, _positive, _series, _spectrum, settle_time,
                           window_mean)


# LOOP AT GAIN 100
# How far above the fitted band a pole too far to show in it is sought.
FAR = 10.0


def closed_loop(freq, response):
    """-3 dB frequency, peaking and the two real poles of a closed-loop response."""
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

    slow, fast = _real_poles(freq, response, 3.0 * f3db)
    return {"f3db": f3db, "peaking_db": peaking, "f_slow": slow, "f_fast": fast}


def _real_poles(freq, response, highest):
    """Two real poles fitted to the response up to the given frequency."""
    # 1/H = (1 + j f (1/a + 1/b) - f^2 / (a b)) / G is linear in its three coefficients.
    inside = freq <= highest
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"fewer than 5 points of the response lie below {highest:g} Hz")
    f = freq[inside]
    inverse = 1.0 / response[inside]
    zero = np.zeros(f.size)
    rows = np.concatenate((np.column_stack((np.ones(f.size), zero, -f * f)),
                           np.column_stack((zero, f, zero))))
    right = np.concatenate((np.real(inverse), np.imag(inverse)))
    (level, first, second), *_ = np.linalg.lstsq(rows, right, rcond=None)
    first, second = first / level, second / level
    if first <= 0.0:
        raise MeasureError("the fitted response has no pole in the band")
    if second <= 0.0:
        # The second pole lies too far above the band to show in it, so it is sought higher up
        # with the first pole divided out.
        slow = 1.0 / first
        return float(slow), _far_pole(freq, response * (1.0 + 1j * freq / slow), FAR * highest)
    discriminant = first * first - 4.0 * second
    if discriminant < 0.0:
        raise MeasureError("the loop peaks: its two poles are complex, which the model's real poles can't represent")
    root = math.sqrt(discriminant)
    return float(2.0 / (first + root)), float(2.0 / (first - root))


def _far_pole(freq, response, highest):
    # 1/H = (1 + j f / b) / G, so the imaginary part over the real part is f / b.
    inside = freq <= highest
    f = freq[inside]
    inverse = 1.0 / response[inside]
    slope = float(np.dot(f, np.imag(inverse) / np.real(inverse)) / np.dot(f, f))
    if slope <= 0.0:
        raise MeasureError(f"no second pole shows below {highest:g} Hz")
    return 1.0 / slope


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


def recovery(t, s, t_ready, tau_slow, margin=0.05, span=(25e-6, 75e-6)):
    """When the loop takes OUT from the lower clamp, and its slow state at that moment."""
    t, s = _series("t", t, s=s)
    tau_slow = _positive("tau_slow", tau_slow)
    after = t >= t_ready
    if np.count_nonzero(after) < 10:
        raise MeasureError(f"the record ends before READY at {t_ready:g}")

    # The last moment after READY at which OUT sits at its lowest level.
    bottom = float(s[after].min())
    low = np.nonzero(after & (s <= bottom + margin))[0]
    leave = float(t[low[-1]])
    if leave + span[1] > t[-1]:
        raise MeasureError(f"the record ends before the tail {span[1]:g} after the loop takes OUT")

    # The tail decays with the slow pole, and its amplitude extrapolated back to the moment of leaving is the state.
    final = window_mean(t, s, t[-1] - 10e-6, t[-1])
    inside = (t >= leave + span[0]) & (t <= leave + span[1])
    basis = np.exp(-(t[inside] - leave) / tau_slow)
    amplitude = float(np.dot(basis, s[inside] - final) / np.dot(basis, basis))
    return {"t_leave": leave, "y_recover": final + amplitude, "final": final}
