# ==============================================================================
# sweep.py      model figures over fLO and out-of-band offsets
# ==============================================================================
# python3 -m npfmodel.sweep PARAMS.toml OUTDIR [--points 19]

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from npfmeasure.records import MeasureError

from .figures import Model, db, response_figures
from .lptv import ModelError
from .noise import noise_figure
from .params import ParameterError, load

FLO_LOW     = 0.3e9
FLO_HIGH    = 1.2e9
CURVE_FLOS  = (0.4e9, 0.8e9, 1.0e9)
WIDE_SPAN   = 500e6
NARROW_SPAN = 60e6
LOWEST_HZ   = 20e6

COLUMNS = ("flo_mhz", "gain_db", "bw_mhz", "centre_mhz", "ripple_db", "rej_lo_db", "rej_hi_db",
           "rejection_db", "ur400_lo_db", "ur400_hi_db", "fold3_db", "fold5_db", "nf_estimate_db")


def figure_rows(params, flos):
    rows = []
    for flo in flos:
        model = Model(params, flo)
        figures = response_figures(model)
        figures["nf_estimate_db"], _ = noise_figure(model, figures["edges"])
        figures["flo_mhz"] = flo / 1e6
        rows.append({name: figures.get(name, float("nan")) for name in COLUMNS})
    return rows


def curves(params, span, points):
    result = {}
    for flo in CURVE_FLOS:
        offsets = np.linspace(max(-span, LOWEST_HZ - flo), span, points)
        result[flo] = (offsets, db(Model(params, flo).transfer(flo + offsets)))
    return result


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_curves(path, traces, title):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for flo, (offsets, gains) in traces.items():
        axis.plot(offsets / 1e6, gains, label=f"fLO {flo / 1e6:g} MHz")
    axis.set_xlabel("Offset from fLO (MHz)")
    axis.set_ylabel("Gain re matched load (dB)")
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_figures(path, rows, corner):
    flo = np.array([row["flo_mhz"] for row in rows])

    def column(name):
        return np.array([row[name] for row in rows], dtype=float)

    figure, axes = plt.subplots(2, 2, figsize=(6, 4), dpi=100, sharex=True)
    axes[0, 0].plot(flo, column("gain_db"), label="gain")
    axes[0, 0].plot(flo, column("nf_estimate_db"), label="NF estimate")
    axes[0, 0].set_ylabel("dB")
    axes[0, 1].plot(flo, column("bw_mhz"), label="3-dB band")
    axes[0, 1].plot(flo, -column("centre_mhz"), label="centre below fLO")
    axes[0, 1].set_ylabel("MHz")
    axes[1, 0].plot(flo, column("rej_lo_db"), label="-150 MHz")
    axes[1, 0].plot(flo, column("rej_hi_db"), label="+150 MHz")
    axes[1, 0].plot(flo, np.minimum(column("ur400_lo_db"), column("ur400_hi_db")), label="+/-400 MHz")
    axes[1, 0].set_ylabel("rejection (dB)")
    axes[1, 1].plot(flo, column("fold3_db"), label="from 3 fLO")
    axes[1, 1].plot(flo, column("fold5_db"), label="from 5 fLO")
    axes[1, 1].set_ylabel("fold rejection (dB)")
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=6)
    for axis in axes[1]:
        axis.set_xlabel("fLO (MHz)")
    figure.suptitle(f"Model, corner {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m npfmodel.sweep")
    parser.add_argument("params", help="TOML file of one corner's parameters")
    parser.add_argument("outdir", help="folder for figures.csv, curves.csv and the PNG plots")
    parser.add_argument("--points", type=int, default=19, help="fLO values from 0.3 to 1.2 GHz")
    args = parser.parse_args(argv)
    if args.points < 2:
        parser.error("--points must be at least 2")

    try:
        params = load(args.params)
        rows = figure_rows(params, np.linspace(FLO_LOW, FLO_HIGH, args.points))
        wide = curves(params, WIDE_SPAN, 401)
        narrow = curves(params, NARROW_SPAN, 241)
    except (ParameterError, ModelError, MeasureError, ValueError) as error:
        print(f"npfmodel.sweep: {error}", file=sys.stderr)
        return 1

    folder = Path(args.outdir)
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "figures.csv").open("w", newline="") as handle:
        handle.write(f"# model figures, corner {params.corner}; nf_estimate_db is an estimate "
                     "from .noise densities and resistor thermal noise (ngspice has no periodic "
                     "noise analysis); ur400_lo_db is nan where fLO - 400 MHz is no positive frequency\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.4f}" for name, value in row.items()})
    with (folder / "curves.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flo_mhz", "offset_mhz", "gain_db"])
        for flo, (offsets, gains) in wide.items():
            for offset, gain in zip(offsets, gains):
                writer.writerow([f"{flo / 1e6:g}", f"{offset / 1e6:.3f}", f"{gain:.4f}"])

    plot_curves(folder / "response.png", wide, f"Model response, corner {params.corner}")
    plot_curves(folder / "passband.png", narrow, f"Model passband, corner {params.corner}")
    plot_figures(folder / "figures.png", rows, params.corner)
    print(f"npfmodel.sweep: {len(rows)} fLO values written to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
