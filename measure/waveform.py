import math
from collections.abc import Mapping

import numpy as np

from .errors import MeasureError, NotSettled


# INPUT CHECKS

def _check(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.shape != t.shape:
        raise MeasureError(f"time and signal must be 1-D of one length, got {t.shape} and {x.shape}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("waveform holds non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, x


def _window(t, x, t_start):
    t, x = _check(t, x)
    if t_start is None:
        return t, x
    if t_start >= t[-1]:
        raise MeasureError(f"start time {t_start:.9g} s is not before the end of the record ({t[-1]:.9g} s)")
    keep = t >= t_start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples after {t_start:.9g} s")
    return t[keep], x[keep]


def time_mean(t, x, t_start=None):
    """Mean over time after t_start of a waveform on a non-uniform time grid (trapezoidal)."""
    t, x = _window(t, x, t_start)
    return float(np.sum(0.5 * (x[1:] + x[:-1]) * np.diff(t)) / (t[-1] - t[0]))


# CROSSINGS AND PERIODS

def crossings(t, x, level=0.0, edge="rising"):
    """Times where x passes level on the given edge, linearly interpolated.

    A sample exactly at level counts as above it, so rising and falling
    crossings always alternate.
    """
    t, x = _check(t, x)
    above = x >= level
    if edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"edge must be 'rising' or 'falling', not {edge!r}")
    t0, t1 = t[index], t[index + 1]
    x0, x1 = x[index], x[index + 1]
    return t0 + (level - x0) * (t1 - t0) / (x1 - x0)


def _extremum(t, x, i):
    """Peak value near sample i, refined by a parabola through its neighbours."""
    if i == 0 or i == t.size - 1:
        return x[i]
    h1 = t[i] - t[i - 1]
    h2 = t[i + 1] - t[i]
    d1 = (x[i] - x[i - 1]) / h1
    d2 = (x[i + 1] - x[i]) / h2
    curvature = (d2 - d1) / (h1 + h2)
    if curvature == 0:
        return x[i]
    slope = d1 + curvature * h1
    offset = -slope / (2 * curvature)
    if not -h1 <= offset <= h2:
        return x[i]
    return x[i] - slope * slope / (4 * curvature)


def _periods(t, x, level):
    edges = crossings(t, x, level, "rising")
    if edges.size < 2:
        raise MeasureError(f"no full period: {edges.size} rising crossing(s) of {level:.6g}")
    bounds = np.searchsorted(t, edges)
    amplitudes = np.empty(edges.size - 1)
    for k in range(edges.size - 1):
        low, high = bounds[k], bounds[k + 1]
        if high - low < 2:
            raise MeasureError(f"period starting at {edges[k]:.9g} s holds fewer than two samples")
        segment = x[low:high]
        peak = _extremum(t, x, low + int(np.argmax(segment)))
        trough = _extremum(t, x, low + int(np.argmin(segment)))
        amplitudes[k] = 0.5 * (peak - trough)
    return edges, amplitudes


def period_amplitudes(t, x, level=None):
    """Half the peak-to-peak value of every full period between rising crossings.

    Returns the mid times of the periods and their amplitudes. For x = A sin(wt)
    the amplitude is A. Periods are cut at crossings of level, by default the
    time mean of x.
    """
    t, x = _check(t, x)
    if level is None:
        level = time_mean(t, x)
    edges, amplitudes = _periods(t, x, level)
    return 0.5 * (edges[:-1] + edges[1:]), amplitudes


def envelope_at(t, x, time, level=None):
    """Amplitude of x at a given time, interpolated between the mid times of its periods."""
    middles, amplitudes = period_amplitudes(t, x, level)
    if not middles[0] <= time <= middles[-1]:
        raise MeasureError(
            f"{time:.9g} s lies outside the periods found ({middles[0]:.9g} to {middles[-1]:.9g} s)"
        )
    return float(np.interp(time, middles, amplitudes))


# FIGURES

def frequency(t, x, t_start=None, min_periods=16):
    """Mean frequency over the whole periods after t_start."""
    t, x = _window(t, x, t_start)
    edges = crossings(t, x, time_mean(t, x), "rising")
    periods = edges.size - 1
    if periods < max(min_periods, 1):
        raise MeasureError(f"{max(periods, 0)} full periods found, at least {max(min_periods, 1)} needed")
    return periods / (edges[-1] - edges[0])


def amplitude(t, x, t_start=None, periods=20):
    """Mean period amplitude over the last periods after t_start."""
    if periods < 1:
        raise MeasureError(f"amplitude needs at least one period, not {periods}")
    t, x = _window(t, x, t_start)
    _, amplitudes = _periods(t, x, time_mean(t, x))
    if amplitudes.size < periods:
        raise MeasureError(f"{amplitudes.size} full periods found, at least {periods} needed")
    return float(np.mean(amplitudes[-periods:]))


def envelope_move(t, x, t_start=None, periods=None):
    """Change of the envelope over the last whole periods after t_start, from a straight line
    fitted to the period amplitudes: positive where it grows."""
    t, x = _window(t, x, t_start)
    middles, amplitudes = period_amplitudes(t, x)
    if periods is not None:
        if periods < 2:
            raise MeasureError(f"an envelope move needs at least two periods, not {periods}")
        middles, amplitudes = middles[-periods:], amplitudes[-periods:]
    if amplitudes.size < max(periods or 2, 2):
        raise MeasureError(f"{amplitudes.size} full periods found, at least {max(periods or 2, 2)} needed")
    slope = np.polyfit(middles - middles[0], amplitudes, 1)[0]
    return float(slope * (middles[-1] - middles[0]))


def count_edges(t, x, level, edge, t_start=None):
    """Crossings of level in one direction after t_start."""
    t, x = _window(t, x, t_start)
    return int(crossings(t, x, level, edge).size)


def _resample(t, x, grid):
    """Four-point Lagrange interpolation on a non-uniform grid."""
    i = np.clip(np.searchsorted(t, grid, side="right") - 1, 1, t.size - 3)
    nodes = np.stack([t[i - 1], t[i], t[i + 1], t[i + 2]])
    values = np.stack([x[i - 1], x[i], x[i + 1], x[i + 2]])
    result = np.zeros_like(grid)
    for j in range(4):
        weight = np.ones_like(grid)
        for m in range(4):
            if m != j:
                weight *= (grid - nodes[m]) / (nodes[j] - nodes[m])
        result += weight * values[j]
    return result


def thd(t, x, t_start=None, periods=None, harmonics=9, points_per_period=64):
    """THD in dBc from harmonics 2 to harmonics, over the last whole periods after t_start."""
    t, x = _window(t, x, t_start)
    if t.size < 4:
        raise MeasureError("THD needs at least four samples")
    edges = crossings(t, x, time_mean(t, x), "rising")
    available = edges.size - 1
    if periods is None:
        periods = available
    if periods < 1 or available < periods:
        raise MeasureError(f"{max(available, 0)} full periods found, {max(periods, 1)} needed for THD")
    if 2 * harmonics >= points_per_period:
        raise MeasureError(f"{points_per_period} points per period cannot hold harmonic {harmonics}")

    # Whole periods only, so every harmonic falls on one bin and no window is needed.
    start, stop = edges[-1 - periods], edges[-1]
    count = points_per_period * periods
    grid = start + (stop - start) * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(_resample(t, x, grid)))

    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("no fundamental in the THD window")
    distortion = math.sqrt(sum(spectrum[h * periods] ** 2 for h in range(2, harmonics + 1)))
    if distortion == 0:
        return -math.inf
    return 20 * math.log10(distortion / fundamental)


def settle_and_overshoot(t, x, t_enable, tolerance=0.05, final_periods=20):
    """Settling in oscillator cycles and overshoot in percent of the envelope after t_enable.

    The final amplitude is the mean of the last final_periods periods. Settling
    ends where the envelope enters the band of +-tolerance around it for good,
    interpolated between period mid times, and is counted in periods of the
    final frequency.
    """
    if t_enable is None:
        raise MeasureError("settling needs the enable time")
    if final_periods < 1 or not 0 < tolerance < 1:
        raise MeasureError(f"bad settling band {tolerance!r} or final periods {final_periods!r}")
    t, x = _window(t, x, t_enable)
    edges, amplitudes = _periods(t, x, time_mean(t, x))
    if amplitudes.size <= final_periods:
        raise MeasureError(f"{amplitudes.size} full periods found, more than {final_periods} needed")
    middles = 0.5 * (edges[:-1] + edges[1:])

    final = float(np.mean(amplitudes[-final_periods:]))
    if final <= 0:
        raise MeasureError("no final amplitude")
    final_frequency = final_periods / (edges[-1] - edges[-1 - final_periods])
    upper = final * (1 + tolerance)
    lower = final * (1 - tolerance)

    overshoot_pct = max(0.0, (float(np.max(amplitudes)) - final) / final * 100)
    outside = np.flatnonzero((amplitudes > upper) | (amplitudes < lower))
    if outside.size and outside[-1] >= amplitudes.size - final_periods:
        last = outside[-1]
        raise NotSettled(
            f"not settled: amplitude {amplitudes[last]:.6g} at {middles[last]:.9g} s is outside "
            f"{100 * tolerance:g}% of the final {final:.6g}",
            (t[-1] - t_enable) * final_frequency,
            overshoot_pct,
        )

    if outside.size:
        j = outside[-1]
        edge = upper if amplitudes[j] > upper else lower
        fraction = (edge - amplitudes[j]) / (amplitudes[j + 1] - amplitudes[j])
        t_settle = middles[j] + fraction * (middles[j + 1] - middles[j])
    else:
        t_settle = middles[0]

    settle_cycles = (t_settle - t_enable) * final_frequency
    return settle_cycles, overshoot_pct


# CORNER SUMMARY

def worst(values, direction="max"):
    """Worst of several figures: the largest, the smallest, or the largest in magnitude.

    A mapping gives back (key, value) of its worst entry, any other iterable the value.
    """
    if direction not in ("max", "min", "abs"):
        raise MeasureError(f"direction must be 'max', 'min' or 'abs', not {direction!r}")
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise MeasureError("no values to pick the worst of")
    for key, value in items:
        if not isinstance(value, (int, float, np.number)) or not math.isfinite(value):
            raise MeasureError(f"value {value!r} at {key!r} is not a finite number")

    if direction == "max":
        key, value = max(items, key=lambda item: item[1])
    elif direction == "min":
        key, value = min(items, key=lambda item: item[1])
    else:
        key, value = max(items, key=lambda item: abs(item[1]))
    return (key, value) if isinstance(values, Mapping) else value
