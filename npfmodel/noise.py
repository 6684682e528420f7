# ==============================================================================
# noise.py      noise figure estimate of the macro
# ==============================================================================

import numpy as np

from .lptv import harmonic_transfer
from .network import output_stage

# The ideal switch windows keep folding switch and source noise in from far
# harmonics, which gate edges of 40 to 55 ps would not pass. The sum stops at
# |n| = 64; at tt and 800 MHz going on to 256 adds 0.08 dB.
HARMONICS = 64

GROUPS = {
    "source":    lambda name: name == "source",
    "switches":  lambda name: name.startswith("switch_in"),
    "read-back": lambda name: name.startswith("switch_out"),
    "r_d":       lambda name: name.startswith("r_d"),
    "gm":        lambda name: name.startswith("gm"),
}


def output_noise(model, offset, harmonics=HARMONICS):
    """One-sided noise density at the output at fLO + offset, per source, in V^2/Hz.

    Each source is white and stationary, so the LPTV network folds it in from
    every f_out - n fLO:

        S_out(f) = sum_n |2 A_out(f) H_n(f - n fLO)|^2 S_source.

    Returns the densities of every source summed over n, and the part of the
    source resistance that arrives at the signal frequency itself (n = 0).
    """
    network = model.network
    f_out = model.flo + offset
    orders = np.arange(-harmonics, harmonics + 1)
    y = harmonic_transfer(network, f_out - orders * model.flo, orders, model.states)[:, 0, :]
    gain = np.abs(2 * output_stage(model.params, f_out)) ** 2
    power = gain * np.abs(y) ** 2 * network.source_density[None, :]
    signal_band = power[harmonics, network.source_names.index("source")]
    return power.sum(axis=0), signal_band


def noise_figure(model, edges, points=11, harmonics=HARMONICS):
    """Noise figure estimate over the 3-dB band, in dB, and each group's share.

    F = (integrated output noise) / (integrated output noise of the source at
    the signal frequency), with the source at 290 K. The source noise that
    folds in from the LO harmonics counts as added noise. The switch, R_d and
    transconductor noise is translated by the LO as the network translates
    it; the output stage adds its input-referred density times |A_out|^2.
    This is an estimate from .noise densities and resistor thermal noise:
    ngspice has no periodic noise analysis, and the switches are ideal within
    their windows.
    """
    names = model.network.source_names
    totals = np.zeros(len(names))
    reference = 0.0
    stage = 0.0
    for offset in np.linspace(edges[0], edges[1], points):
        densities, signal_band = output_noise(model, offset, harmonics)
        totals += densities
        reference += signal_band
        stage += np.abs(output_stage(model.params, model.flo + offset)) ** 2 * model.params.out_noise_v2_hz
    factor = (totals.sum() + stage) / reference
    shares = {group: sum(totals[k] for k, name in enumerate(names) if test(name)) / reference
              for group, test in GROUPS.items()}
    shares["source"] -= 1.0
    shares["output stage"] = stage / reference
    return 10 * np.log10(factor), shares
