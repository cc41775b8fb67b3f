"""Measures of swept and transient results: fit, worst case, loop, bandwidth, settling, noise."""

import math
from collections import namedtuple

import numpy as np

# OUT - REF = gain (vin + vos): vos is input-referred, intercept is at the output
Line = namedtuple("Line", "gain intercept vos residual")
Worst = namedtuple("Worst", "name value")
Loop = namedtuple("Loop", "crossover phase_margin")


class MeasureError(ValueError):
    pass


def _axis(x, what):
    x = np.asarray(x)
    if x.ndim != 1 or len(x) < 2:
        raise MeasureError(f"{what}: the axis needs two points or more, it has {x.size}")
    if np.iscomplexobj(x):
        if np.any(x.imag):
            raise MeasureError(f"{what}: the axis is complex")
        x = x.real
    x = x.astype(float)
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{what}: the axis holds NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: the axis is not sorted (strictly increasing)")
    return x


def _values(y, x, what):
    y = np.asarray(y)
    if y.shape != x.shape:
        raise MeasureError(f"{what}: {y.size} values against {x.size} axis points")
    if not np.all(np.isfinite(y)):
        raise MeasureError(f"{what}: the values hold NaN or infinity")
    return y


def _real(y, x, what):
    y = _values(y, x, what)
    if np.iscomplexobj(y):
        raise MeasureError(f"{what}: the values are complex")
    return y.astype(float)


def fit_line(vin, out, at_least=3):
    """Least-squares line out = gain (vin + vos) of a DC sweep; out is OUT - REF."""
    x = _axis(vin, "fit_line")
    y = _real(out, x, "fit_line")
    if len(x) < at_least:
        raise MeasureError(f"fit_line: {len(x)} points, at least {at_least} needed")
    gain, intercept = np.polyfit(x, y, 1)
    if gain == 0:
        raise MeasureError("fit_line: zero gain, no input-referred offset")
    residual = float(np.max(np.abs(y - (gain * x + intercept))))
    return Line(float(gain), float(intercept), float(intercept / gain), residual)


def worst_error(vin, out, gain):
    """The error of largest size against an ideal gain: (vin where it is, out - gain vin)."""
    x = _axis(vin, "worst_error")
    error = _real(out, x, "worst_error") - gain * x
    k = int(np.argmax(np.abs(error)))
    return float(x[k]), float(error[k])


def worst(values, largest=True):
    """The name and value of the largest (or smallest) of named values; a tie keeps the first."""
    items = list(dict(values).items())
    if not items:
        raise MeasureError("worst: no values")
    for name, value in items:
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise MeasureError(f"worst: {name} = {value!r} is no finite number")
    pick = items[0]
    for item in items[1:]:
        if (item[1] > pick[1]) if largest else (item[1] < pick[1]):
            pick = item
    return Worst(pick[0], float(pick[1]))


def _local(u, v, k, at):
    """v at u = at, by the cubic through the four points around step k (fewer at an end)."""
    lo, hi = max(k - 1, 0), min(k + 3, len(u))
    while not np.isfinite(u[lo]):
        lo += 1
    du = u[lo:hi] - u[k]
    coefficients = np.polyfit(du, v[lo:hi], hi - lo - 1)
    return float(np.polyval(coefficients, at - u[k]))


def _falling_crossing(x, level, what):
    """First x where level falls through 1, by a cubic in log x and log level; its step k too."""
    above = level >= 1
    if not above[0]:
        raise MeasureError(f"{what}: already below its crossing level at the first point")
    below = np.flatnonzero(~above)
    if len(below) == 0:
        raise MeasureError(f"{what}: no crossing in the sweep (up to {x[-1]:.4g})")
    k = below[0] - 1
    if x[k] <= 0:
        raise MeasureError(f"{what}: the crossing lies at a frequency of 0 or less")
    with np.errstate(divide="ignore", invalid="ignore"):
        u = np.where(x > 0, np.log(np.abs(x) + (x == 0)), np.nan)
    v = np.log(level)
    # bisection on the cubic within the step, where it changes sign
    low, high = u[k], u[k + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _local(u, v, k, middle) >= 0:
            low = middle
        else:
            high = middle
    return k, u, math.exp(0.5 * (low + high))


def loop_margin(f, t):
    """Crossover (|T| falls through 1) and phase margin 180 + phase(T) there, in degrees.

    The phase is unwrapped from the first point. T as the loop bench writes it starts near 0 deg;
    a T that starts near +-180 deg (negative at DC: an open-loop pole in the right half plane, as
    the loop bench reads at ff_cold) is unwrapped from -180, so its phase rises where such a pole
    acts, while a T of the wrong sign falls from -180 and reads a negative margin.
    """
    x = _axis(f, "loop_margin")
    t = _values(t, x, "loop_margin").astype(complex)
    magnitude = np.abs(t)
    if np.any(magnitude == 0):
        raise MeasureError("loop_margin: |T| is 0 at some frequency")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if phase[0] > 90:
        phase -= 360
    k, u, crossover = _falling_crossing(x, magnitude, "loop_margin")
    return Loop(crossover, 180 + _local(u, phase, k, math.log(crossover)))


def bandwidth(f, h):
    """-3 dB frequency: where |H| first falls below |H| at the first point over sqrt(2)."""
    x = _axis(f, "bandwidth")
    magnitude = np.abs(_values(h, x, "bandwidth"))
    if magnitude[0] == 0:
        raise MeasureError("bandwidth: |H| is 0 at the first point")
    level = magnitude / (magnitude[0] / math.sqrt(2))
    if np.any(level == 0):
        raise MeasureError("bandwidth: |H| is 0 at some frequency")
    return _falling_crossing(x, level, "bandwidth")[2]


def settling_time(t, y, target, band, start=None):
    """Time from start (default the first point) until y enters target +- band for good."""
    x = _axis(t, "settling_time")
    y = _real(y, x, "settling_time")
    if not band > 0:
        raise MeasureError(f"settling_time: band {band} is not positive")
    start = x[0] if start is None else start
    if not x[0] <= start <= x[-1]:
        raise MeasureError(f"settling_time: start {start} lies outside the record")
    error = np.abs(y - target)
    if error[-1] > band:
        raise MeasureError(f"settling_time: not settled within +-{band:g} by the end "
                           f"({x[-1]:g}; error {error[-1]:.4g})")
    outside = np.flatnonzero((error > band) & (x >= start))
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    fraction = (error[k] - band) / (error[k] - error[k + 1])
    return float(x[k] + fraction * (x[k + 1] - x[k]) - start)


def _power_segment(f1, f2, s1, s2):
    """Integral of a density squared s that runs as a power of f between two points."""
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    slope = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)


def noise_integral(f, density, low, high):
    """rms of a noise density (V/rtHz) over low to high Hz, each step taken as a power law."""
    x = _axis(f, "noise_integral")
    d = _real(density, x, "noise_integral")
    if np.any(d < 0):
        raise MeasureError("noise_integral: a density is negative")
    if not 0 < low < high:
        raise MeasureError(f"noise_integral: band {low} to {high} Hz is empty")
    if low < x[0] * (1 - 1e-9) or high > x[-1] * (1 + 1e-9):
        raise MeasureError(f"noise_integral: band {low:g} to {high:g} Hz is outside the sweep "
                           f"{x[0]:g} to {x[-1]:g} Hz")
    if x[0] <= 0:
        raise MeasureError("noise_integral: the sweep holds a frequency of 0 or less")
    s = d ** 2
    low, high = max(low, x[0]), min(high, x[-1])

    def at(frequency):
        k = min(max(int(np.searchsorted(x, frequency)) - 1, 0), len(x) - 2)
        if s[k] <= 0 or s[k + 1] <= 0:
            return s[k] + (s[k + 1] - s[k]) * (frequency - x[k]) / (x[k + 1] - x[k])
        slope = math.log(s[k + 1] / s[k]) / math.log(x[k + 1] / x[k])
        return s[k] * (frequency / x[k]) ** slope

    inside = (x > low) & (x < high)
    points = np.concatenate(([low], x[inside], [high]))
    values = np.concatenate(([at(low)], s[inside], [at(high)]))
    total = sum(_power_segment(points[k], points[k + 1], values[k], values[k + 1])
                for k in range(len(points) - 1))
    return math.sqrt(total)
