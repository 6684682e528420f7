# ==============================================================================
# __main__.py      model figures of one corner at one fLO
# ==============================================================================
# python3 -m npfmodel PARAMS.toml --flo 8e8 [--step 1e7 --outer 13]

import argparse
import sys

from npfmeasure import tones

from npfmeasure.records import MeasureError

from .figures import Model, peak_split, response_figures
from .lptv import ModelError
from .noise import noise_figure
from .params import ParameterError, load

ORDER = ("gain_db", "bw_mhz", "centre_mhz", "ripple_db", "rej_lo_db", "rej_hi_db",
         "rejection_db", "ur400_db", "fold3_db", "fold5_db", "nf_db")


def evaluate(params, flo, step=None, outer=tones.OUTER):
    model = Model(params, flo)
    figures = response_figures(model, step, outer)
    figures["nf_db"], _ = noise_figure(model, figures["edges"])
    if params.mismatch_given:
        figures["split_mhz"] = peak_split(params, flo) / 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m npfmodel")
    parser.add_argument("params", help="TOML file of one corner's parameters")
    parser.add_argument("--flo", type=float, required=True, help="LO frequency in Hz")
    parser.add_argument("--step", type=float, help="tone step in Hz (default: the response deck's)")
    parser.add_argument("--outer", type=int, default=tones.OUTER,
                        help="outermost passband tone in steps, odd")
    args = parser.parse_args(argv)

    try:
        params = load(args.params)
        if not 1e8 <= args.flo <= 2e9:
            raise ModelError(f"fLO = {args.flo:g} Hz is outside 100 MHz to 2 GHz")
        figures = evaluate(params, args.flo, args.step, args.outer)
    except (ParameterError, ModelError, MeasureError, ValueError) as error:
        print(f"npfmodel: {error}", file=sys.stderr)
        return 1

    print(f"# model, corner {params.corner}, fLO {args.flo / 1e6:g} MHz")
    for name in ORDER + ("split_mhz",):
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    print("# nf_db is an estimate from .noise densities and resistor thermal noise "
          "translated by the LO; ngspice has no periodic noise analysis")
    if "ur400_db" not in figures:
        print("# ur400_db is not given: fLO - 400 MHz is no positive frequency")
    return 0


if __name__ == "__main__":
    sys.exit(main())
