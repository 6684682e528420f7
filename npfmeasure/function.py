# ==============================================================================
# function.py      wake-up time, selectivity and switch stress of a burst
# ==============================================================================

import sys

import numpy as np
from scipy.interpolate import CubicSpline

from .records import MeasureError, read_plan, read_record, report, run_dir
from .spectrum import phasors

RECORD = "function.dat"
PLAN   = "function_plan.txt"
STRIDE = 1e-9
SPAN   = 40e-9
SETTLED_SPAN = 50e-9
# The fLO line is taken out at its settled level (without_flo_line). If it
# grew with the tone, a line 20 dB below the tone leaves at most a tenth of
# itself near the 1 dB point, 0.1 dB, a fraction of a nanosecond on the rise.
# A stronger line is refused rather than read.
FLO_LINE_MAX_DBC = -20.0


def tone_basis(offsets, freq, neighbours):
    """Columns of a weighted fit about a span's centre.

    The tone gets a constant, linear and quadratic amplitude, so an
    overshoot's peak is not rounded off, each neighbour a constant one, and
    a constant takes the output's offset.
    """
    ramp = offsets / np.abs(offsets).max()
    columns = [np.ones_like(offsets)]
    for scale in (1.0, ramp, ramp ** 2):
        angle = 2 * np.pi * freq * offsets
        columns += [scale * np.cos(angle), scale * np.sin(angle)]
    for neighbour in neighbours:
        angle = 2 * np.pi * neighbour * offsets
        columns += [np.cos(angle), np.sin(angle)]
    return np.column_stack(columns)


def sliding_gain(time, out, emf_peak, freq, neighbours, start, stop, span=SPAN):
    """Gain at one tone from Hann-weighted fits over short sliding spans.

    A window short against the wake cannot separate the tone from its image
    20 MHz away, so each 40 ns span is fitted with the tone and its strong
    neighbours, and the tone's amplitude is read at the span's centre. The Hann weight keeps the read-back products
    at multiples of fLO out of the fit.
    """
    if start < time[0] or stop > time[-1] + 1e-6 * (stop - start):
        raise MeasureError("the wake-up span lies outside the record")
    stop = min(stop, time[-1])
    spacing = 1 / (32 * max([freq] + list(neighbours)))
    grid = np.arange(start, stop, spacing)
    samples = CubicSpline(time, out)(grid)
    width = int(round(span / spacing))
    offsets = (np.arange(width) - (width - 1) / 2) * spacing
    weight = np.sqrt(np.hanning(width + 2)[1:-1])
    # one solver serves every span, since the basis is taken about its centre
    solve = np.linalg.pinv(tone_basis(offsets, freq, neighbours) * weight[:, None])
    solve = (solve * weight[None, :])[1:3]
    stride = max(1, int(round(STRIDE / spacing)))
    firsts = np.arange(0, len(grid) - width + 1, stride)
    amplitude = np.hypot(*(solve @ samples[firsts[:, None] + np.arange(width)].T))
    centres = grid[firsts] + (width - 1) / 2 * spacing
    with np.errstate(divide="ignore"):
        return centres, 20 * np.log10(2 * amplitude / emf_peak)


def without_flo_line(time, out, flo, start, stop, length):
    """The output with its settled fLO line taken out inside (start, stop].

    The read-back turns the baseband offsets into a line at fLO, 10 MHz from
    the in-band tone, which a 40 ns span cannot resolve: left in, it beats
    with the tone and the gain reading ripples by some 0.3 dB at 10 MHz. The
    line is steady once the burst has settled, so its phasor is taken over
    the last window of the burst, where the tones fit whole periods, and its
    sinusoid is taken out of the whole burst. Before the line is fully
    there, what is taken out is too large by the missing part, which moves
    the reading only while the tone is still far below its final level.
    """
    line = phasors(time, out, stop - length, length, [flo])[0]
    inside = (time > start) & (time <= stop)
    cleaned = out.copy()
    cleaned[inside] -= np.real(line * np.exp(2j * np.pi * flo * (time[inside] - (stop - length))))
    return cleaned


def wake_time(centres, gains_db, enable):
    final = gains_db[-1]
    tail = gains_db[centres > centres[-1] - SETTLED_SPAN]
    if tail.max() - tail.min() > 0.2:
        raise MeasureError("gain is not settled at the end of the burst")
    outside = np.nonzero(np.abs(gains_db - final) > 1.0)[0]
    if len(outside) == 0:
        return centres[0] - enable
    # One stride more, because the window rounds an overshoot's peak down and
    # could otherwise read a fraction of a nanosecond early.
    return centres[outside[-1] + 1] + STRIDE - enable


def rise_time(time, values, level, start, stop):
    """First upward crossing of level inside [start, stop]."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    above = values[inside] > level
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rising) == 0:
        raise MeasureError(f"no rising edge between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    first = inside[rising[0]]
    return float(np.interp(level, values[first:first + 2], time[first:first + 2]))


def gate_bias_figures(time, vgb, loen, flo, level, start, stop, settled):
    """VGB's largest excursion after LOEN and the time it takes to return.

    VGB is averaged over one CLKSEQ period to remove the LO ripple, and its
    final level is the mean over the settled span at the end of the burst.
    """
    t_loen = rise_time(time, loen, level, start, stop)
    period = 4 / flo
    grid = np.arange(t_loen, stop, period / 32)
    smooth = np.convolve(np.interp(grid, time, vgb), np.ones(32) / 32, mode="valid")
    centres = grid[:len(smooth)] + period / 2
    final = smooth[centres > stop - settled].mean()
    error = np.abs(smooth - final)
    outside = np.nonzero(error > 0.05)[0]
    recovery = 0.0 if len(outside) == 0 else centres[outside[-1]] - t_loen
    return error.max(), recovery


def analyse(record, plan):
    flo, length = plan["flo"], plan["twin"]
    inband, blocker = flo + plan["inband"], flo + plan["blocker"]
    enable, stop = plan["ten"], plan["tfinal"]
    again, end = plan["tagain"], plan["tstop"]
    time = record["time"]
    if time[-1] < end * (1 - 1e-6):
        raise MeasureError(
            f"record ends at {time[-1] * 1e9:.1f} ns, short of the deck's {end * 1e9:.1f} ns")
    out = record["v(out_p)"] - record["v(out_n)"]
    emf = record["v(emf_d)"]

    start = stop - length
    out_tones = phasors(time, out, start, length, [inband, blocker, flo])
    emf_tones = phasors(time, emf, start, length, [inband, blocker])
    if np.any(np.abs(emf_tones) <= 0):
        raise MeasureError("a source tone is missing from the EMF record")
    final = 20 * np.log10(np.abs(out_tones[:2]) / (np.abs(emf_tones) / 2))
    # the wake fit takes the fLO line out at its settled level, so its level
    # says how far the reading can be trusted
    flo_line = 20 * np.log10(max(np.abs(out_tones[2]), 1e-15) / np.abs(out_tones[0]))

    line_again = phasors(time, out, end - length, length, [inband, flo])
    line_again = 20 * np.log10(max(np.abs(line_again[1]), 1e-15) / np.abs(line_again[0]))
    if max(flo_line, line_again) > FLO_LINE_MAX_DBC:
        raise MeasureError(
            f"the fLO line, {max(flo_line, line_again):.1f} dBc at the end of a burst, is too "
            f"strong to read the wake beside it (at most {FLO_LINE_MAX_DBC:g} dBc)")

    neighbours = [2 * flo - inband, blocker]
    cleaned = without_flo_line(time, out, flo, enable, stop, length)
    cleaned = without_flo_line(time, cleaned, flo, again, end, length)
    centres, gains = sliding_gain(time, cleaned, np.abs(emf_tones[0]), inband, neighbours, enable, stop)
    centres_again, gains_again = sliding_gain(time, cleaned, np.abs(emf_tones[0]), inband, neighbours,
                                              again, end)

    level = 0.5 * record["v(en)"].max()
    dip, recovery = gate_bias_figures(time, record["v(xdut.vgb)"], record["v(loen)"], flo,
                                      level, enable, stop, length)

    stress = max(np.abs(record["vgs_sw"]).max(), np.abs(record["vgd_sw"]).max())
    return {
        "wake_ns":          wake_time(centres, gains, enable) * 1e9,
        "wake_again_ns":    wake_time(centres_again, gains_again, again) * 1e9,
        "selectivity_db":   final[0] - final[1],
        "inband_gain_db":   final[0],
        "vgs_peak_v":       stress,
        "flo_line_dbc":     flo_line,
        "vgb_dip_v":        dip,
        "vgb_recovery_ns":  recovery * 1e9,
        "vgb_max_v":        record["v(xdut.vgb)"].max(),
    }


def main():
    def measure():
        folder = run_dir()
        plan = read_plan(folder / PLAN, ["flo", "inband", "blocker", "twin", "ten", "tfinal",
                                         "tagain", "tstop"])
        record = read_record(folder / RECORD, ["v(out_p)", "v(out_n)", "v(emf_d)", "vgs_sw", "vgd_sw",
                                               "v(xdut.vgb)", "v(loen)", "v(en)"])
        return analyse(record, plan)
    return report("function", measure)


if __name__ == "__main__":
    sys.exit(main())
