# ==============================================================================
# spectrum.py      coherent tone phasors from non-uniform transient samples
# ==============================================================================

import numpy as np
from scipy.interpolate import CubicSpline

from .records import MeasureError


def window(time, values, start, length):
    """Samples inside [start, start + length], with both ends interpolated in."""
    stop = start + length
    # The plan's times come rounded to six digits, so the window may start up
    # to half a unit of the sixth digit late and end past the record.
    slack = 1e-6 * length + 5e-6 * abs(start)
    if start < time[0] or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the record "
            f"({time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns)")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return t, v


def phasors(time, values, start, length, freqs):
    """Peak complex amplitude of each frequency over a coherent window.

    Every frequency must fit a whole number of periods into the window. The
    simulator's uneven time points are put on an even grid by a cubic spline,
    on which coherent tones are exactly orthogonal; a trapezoid sum on the
    uneven points leaks strong tones into the weak rejected ones.
    """
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    cycles = freqs * length
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6):
        raise MeasureError("a tone does not fit a whole number of periods into the window")
    t, v = window(time, values, start, length)
    if np.diff(t).max() * freqs.max() > 0.1:
        raise MeasureError(
            f"time step of {np.diff(t).max() * 1e12:.0f} ps is too coarse for "
            f"{freqs.max() / 1e9:.2f} GHz")
    count = 1 << int(np.ceil(np.log2(32 * freqs.max() * length)))
    grid = start + np.arange(count) * (length / count)
    even = CubicSpline(t, v)(grid)
    kernel = np.exp(-2j * np.pi * np.outer(cycles.round(), np.arange(count) / count))
    return (2.0 / count) * kernel @ even


def mean_value(time, values, start, length):
    t, v = window(time, values, start, length)
    return np.trapezoid(v, t) / length
