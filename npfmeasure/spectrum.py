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


def fitted_phasors(time, records, start, length, freqs):
    """Peak complex amplitudes of the given frequencies, from one least-squares fit.

    Used where the window is too short for every line of the record to be
    orthogonal to the others: each line that is not, such as the fLO line
    half a bin from the nearest tones, must be among freqs. A constant takes
    the record's offset. records is a list of waveforms on the same time
    points, fitted with one basis; a row of amplitudes comes back for each.
    The phase reference is the window's start, as in phasors().
    """
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    spacing = np.diff(np.sort(freqs)).min() if len(freqs) > 1 else np.inf
    if spacing * length < 0.25:
        raise MeasureError(
            f"two lines {spacing / 1e6:.3g} MHz apart cannot be told apart in a "
            f"{length * 1e9:.0f} ns window")
    count = 1 << int(np.ceil(np.log2(32 * freqs.max() * length)))
    offsets = (np.arange(count) + 0.5) * (length / count)
    evens = []
    for values in records:
        t, v = window(time, values, start, length)
        if np.diff(t).max() * freqs.max() > 0.1:
            raise MeasureError(
                f"time step of {np.diff(t).max() * 1e12:.0f} ps is too coarse for "
                f"{freqs.max() / 1e9:.2f} GHz")
        evens.append(CubicSpline(t, v)(start + offsets))
    angles = 2 * np.pi * np.outer(offsets, freqs)
    basis = np.hstack([np.ones((count, 1)), np.cos(angles), np.sin(angles)])
    solution, *_ = np.linalg.lstsq(basis, np.column_stack(evens), rcond=None)
    cosines, sines = solution[1:1 + len(freqs)], solution[1 + len(freqs):]
    return (cosines - 1j * sines).T


def mean_value(time, values, start, length):
    t, v = window(time, values, start, length)
    return np.trapezoid(v, t) / length
