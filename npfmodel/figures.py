# ==============================================================================
# figures.py      transfer, band, rejection, folding and split
# ==============================================================================

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import minimize_scalar

from npfmeasure import tones
from npfmeasure.resp import band_edges, ripple

from .lptv import harmonic_transfer, state_matrices
from .network import build, output_stage

BLOCKER_HZ  = tones.BLOCKER_HZ
ULTIMATE_HZ = 400e6
FOLD_ORDERS = (3, 5)


class Model:
    """The macro at one corner and one fLO, its matrices built once."""

    def __init__(self, params, flo, sections=(1, 2)):
        self.params = params
        self.flo = flo
        self.network = build(params, flo, sections)
        self.states = state_matrices(self.network)

    def row(self, output):
        return self.network.output_names.index(output)

    def transfer(self, frequency, output="difference"):
        """Gain from the matched-load voltage at f to the output at f.

        The half circuit's read-back o1 - o2 is half of (O1P - O1M) - (O2P - O2M),
        and the source of one side carries half the differential EMF, which is
        the voltage a matched 100 ohm load would see. For a unit phasor there,

            H(f) = 2 A_out(f) Y_0(f).
        """
        frequency = np.asarray(frequency, dtype=float)
        y = harmonic_transfer(self.network, frequency, 0, self.states)[..., self.row(output), 0]
        return 2 * output_stage(self.params, frequency) * y

    def folded(self, order, offset, output="difference"):
        """Gain from a tone near order x fLO into the output at fLO + offset.

        Inputs at (4k + 1) fLO + offset reach fLO + offset through H_-4k, so
        3 fLO - offset arrives through H_4 from its negative frequency and
        5 fLO + offset through H_-4.
        """
        offset = np.asarray(offset, dtype=float)
        if order % 4 == 3:
            source, harmonic = offset - order * self.flo, order + 1
        elif order % 4 == 1:
            source, harmonic = offset + order * self.flo, 1 - order
        else:
            raise ValueError(f"order {order} does not fold into the passband")
        y = harmonic_transfer(self.network, source, harmonic, self.states)[..., self.row(output), 0]
        return 2 * output_stage(self.params, self.flo + offset) * y


# ------------------------------------------------------------------------------
# Reading as the response bench does
# ------------------------------------------------------------------------------

def bench_step(flo):
    """Tone step of the response deck: 2 MHz below 600 MHz, 10/3 MHz above."""
    return 2e6 if flo < 6e8 else 1e7 / 3


def read_band(offsets, gains_db):
    """Gain at fLO, 3-dB band, centre and ripple from tone gains, as npfmeasure.resp reads them."""
    passband = np.abs(offsets) < BLOCKER_HZ
    freqs, gains = offsets[passband], gains_db[passband]
    centre_gain = float(CubicSpline(freqs, gains)(0.0))
    edge_low, edge_high = band_edges(freqs, gains)
    return {
        "gain_db":    centre_gain,
        "bw_mhz":     (edge_high - edge_low) / 1e6,
        "centre_mhz": (edge_high + edge_low) / 2e6,
        "ripple_db":  ripple(freqs, gains, edge_low, edge_high),
        "edges":      (edge_low, edge_high),
    }


def db(value):
    return 20 * np.log10(np.abs(value))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def response_figures(model, step=None, outer=tones.OUTER):
    """Bench figures and the model's own: ultimate rejection and folding.

    Rejections are the gain at fLO over the gain at the offset, and fold3_db
    and fold5_db the gain at the band centre over the gain from 3 fLO and
    5 fLO into it, all in dB, so a larger figure means less gets through.
    The tones are those of the response deck unless a step and its
    outermost passband multiple are given.
    """
    flo = model.flo
    step = bench_step(flo) if step is None else step
    offsets = np.array(tones.offsets(tones.snap(step), outer))
    gains = db(model.transfer(flo + offsets))
    band = read_band(offsets, gains)

    figures = {key: value for key, value in band.items() if key != "edges"}
    figures["rej_lo_db"] = band["gain_db"] - gains[np.argmin(offsets)]
    figures["rej_hi_db"] = band["gain_db"] - gains[np.argmax(offsets)]
    figures["rejection_db"] = min(figures["rej_lo_db"], figures["rej_hi_db"])

    # ultimate rejection; the lower tone exists only above fLO = 400 MHz
    figures["ur400_hi_db"] = band["gain_db"] - db(model.transfer(flo + ULTIMATE_HZ))
    if flo > ULTIMATE_HZ:
        figures["ur400_lo_db"] = band["gain_db"] - db(model.transfer(flo - ULTIMATE_HZ))
        figures["ur400_db"] = min(figures["ur400_lo_db"], figures["ur400_hi_db"])

    # folding into the band centre, against the gain there
    centre = np.mean(band["edges"])
    direct = db(model.transfer(flo + centre))
    for order in FOLD_ORDERS:
        figures[f"fold{order}_db"] = float(direct - db(model.folded(order, centre)))
    figures["edges"] = band["edges"]
    return figures


def section_peak(model, section, span=60e6):
    """Offset from fLO of a section's own peak, to a few kHz."""
    grid = np.linspace(-span, span, 241)
    gains = db(model.transfer(model.flo + grid, f"section{section}"))
    start = grid[int(np.argmax(gains))]
    step = grid[1] - grid[0]
    result = minimize_scalar(
        lambda offset: -db(model.transfer(model.flo + offset, f"section{section}")),
        bounds=(start - step, start + step), method="bounded", options={"xatol": 1e3})
    return float(result.x)


def peak_split(params, flo):
    """Peak split caused by g_m mismatch, in Hz.

    The two sections peak at f_c + f_b1 and f_c - f_b2, and f_b = g_m / (4 pi C_d)
    for each. The split is how much farther section 1 sits from the common
    centre than section 2, (f_1 - f_c) - (f_c - f_2), with f_c taken from the
    matched pair. A relative mismatch m = (g_m1 - g_m2) / g_m gives m f_b.
    """
    matched = params.with_values(gm_mismatch_sections=0.0, gm_mismatch_iq=0.0, a_out_mismatch=0.0)
    total = 0.0
    for chosen, sign in ((params, +1), (matched, -1)):
        model = Model(chosen, flo)
        total += sign * (section_peak(model, 1) + section_peak(model, 2))
    return total
