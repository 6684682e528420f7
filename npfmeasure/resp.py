# ==============================================================================
# resp.py      gain, bandwidth, ripple and rejection from the response bench
# ==============================================================================

import sys

import numpy as np
from scipy.interpolate import CubicSpline

from . import tones
from .records import MeasureError, read_plan, read_record, report, run_dir
from .spectrum import fitted_phasors, mean_value

RECORD = "resp.dat"
PLAN   = "resp_plan.txt"


def band_edges(freqs, gains_db):
    """3-dB edges about the passband peak, interpolated in dB between tones."""
    peak = int(np.argmax(gains_db))
    level = gains_db[peak] - 3.0
    low = peak
    while low > 0 and gains_db[low - 1] >= level:
        low -= 1
    high = peak
    while high < len(freqs) - 1 and gains_db[high + 1] >= level:
        high += 1
    if low == 0 or high == len(freqs) - 1:
        raise MeasureError("the 3-dB band reaches the outermost passband tone")
    edge_low = np.interp(level, [gains_db[low - 1], gains_db[low]], [freqs[low - 1], freqs[low]])
    edge_high = np.interp(level, [gains_db[high + 1], gains_db[high]], [freqs[high + 1], freqs[high]])
    return edge_low, edge_high


def ripple(freqs, gains_db, edge_low, edge_high):
    """Dip between the outermost maxima inside the 3-dB band (0 for one hump).

    The tones sit 2 steps apart, so the dip and the humps fall between them;
    a cubic spline through the tone gains finds both within about 0.2 dB.
    """
    dense = np.linspace(edge_low, edge_high, 2001)
    curve = CubicSpline(freqs, gains_db)(dense)
    rising = np.diff(curve) > 0
    peaks = [k for k in range(1, len(curve) - 1) if rising[k - 1] and not rising[k]]
    if len(peaks) < 2:
        return 0.0
    first, last = peaks[0], peaks[-1]
    return float(min(curve[first], curve[last]) - curve[first:last + 1].min())


# read-back families fitted together: the tones about fLO, 2 fLO and 3 fLO
HARMONICS = (1, 2, 3)


def tone_gains(record, plan):
    """Tone offsets, their gains in dB and every fitted output line.

    The tones sit at odd multiples of the step from fLO and the blockers at
    150 MHz, an odd multiple too, so a window of half a step's period holds
    whole periods of every difference between tones. The lines at fLO and
    its harmonics (the read-back offset and the clock) then fall half a bin
    from the nearest tones, so they are fitted with the tones rather than
    left to leak into them. The output lines come in HARMONICS order, each
    family in the order of the offsets, then the lines at each harmonic.
    """
    outer = plan.get("outer", tones.OUTER)
    if outer != round(outer):
        raise MeasureError(f"the outermost passband tone is {outer:g} steps out, no whole number")
    try:
        step = tones.snap(plan["step"])
        offsets = np.array(tones.offsets(step, int(round(outer))))
    except ValueError as error:
        raise MeasureError(str(error)) from None
    flo, start, length = plan["flo"], plan["tstart"], plan["twin"]
    halves = 2 * step * length
    if abs(halves - round(halves)) > 1e-4 or round(halves) < 1:
        raise MeasureError(
            f"a {length * 1e9:.4g} ns window holds no whole number of half periods of "
            f"the {step / 1e6:g} MHz step")
    lines = [harmonic * flo + offset for harmonic in HARMONICS for offset in offsets]
    lines += [harmonic * flo for harmonic in HARMONICS]
    count = len(offsets)

    out = record["v(out_p)"] - record["v(out_n)"]
    emf = record["v(emf_d)"]
    out_lines, emf_lines = fitted_phasors(record["time"], [out, emf], start, length, lines)
    emf_tones = emf_lines[:count]
    if np.any(np.abs(emf_tones) < 0.5 * tones.emf_peak()):
        raise MeasureError("a source tone is missing from the EMF record")
    gains_db = 20 * np.log10(np.abs(out_lines[:count]) / (np.abs(emf_tones) / 2))
    return offsets, gains_db, out_lines


def analyse(record, plan):
    offsets, gains_db, out_lines = tone_gains(record, plan)
    count = len(offsets)
    out_tones = out_lines[:count]
    start, length = plan["tstart"], plan["twin"]

    passband = np.abs(offsets) < tones.BLOCKER_HZ
    band_freqs = offsets[passband]
    band_gains = gains_db[passband]
    # Gain at fLO from a spline through the tones: the fLO bin itself holds the
    # read-back baseband offset, and the two nearest tones sit on the slope of
    # a passband that the series capacitors shift below fLO. On the 3.33 MHz
    # grid the spline reads within 0.2 dB for the shapes of this filter.
    centre = float(CubicSpline(band_freqs, band_gains)(0.0))
    edge_low, edge_high = band_edges(band_freqs, band_gains)

    rej_lo = centre - gains_db[np.argmin(offsets)]
    rej_hi = centre - gains_db[np.argmax(offsets)]

    # products of the read-back at 2 fLO and 3 fLO, against the strongest
    # in-band output tone
    strongest = np.abs(out_tones[passband]).max()
    products = {}
    for index, harmonic in enumerate(HARMONICS[1:], start=1):
        family = out_lines[index * count:(index + 1) * count][passband]
        products[harmonic] = 20 * np.log10(np.abs(family).max() / strongest)

    centre_bin = np.abs(out_lines[len(HARMONICS) * count])
    supply = mean_value(record["time"], record["i(vdd)"], start, length)

    return {
        "gain_db":       centre,
        "bw_mhz":        (edge_high - edge_low) / 1e6,
        "centre_mhz":    (edge_high + edge_low) / 2e6,
        "ripple_db":     ripple(band_freqs, band_gains, edge_low, edge_high),
        "rej_lo_db":     rej_lo,
        "rej_hi_db":     rej_hi,
        "rejection_db":  min(rej_lo, rej_hi),
        "power_mw":      -supply * plan["vdd"] * 1e3,
        "centre_bin_mv": centre_bin * 1e3,
        "hd2_dbc":       products[2],
        "hd3_dbc":       products[3],
    }


def main():
    def measure():
        folder = run_dir()
        plan = read_plan(folder / PLAN, ["flo", "step", "tstart", "twin", "vdd"])
        record = read_record(folder / RECORD, ["v(out_p)", "v(out_n)", "v(emf_d)", "i(vdd)"])
        return analyse(record, plan)
    return report("resp", measure)


if __name__ == "__main__":
    sys.exit(main())
