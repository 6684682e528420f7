# ==============================================================================
# plot.py      response plot for the datasheet
# ==============================================================================
# python3 -m npfmeasure.plot OUT.png LABEL=RUN_FOLDER ...

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import resp
from .records import read_plan, read_record


def tone_gains(folder):
    plan = read_plan(Path(folder) / resp.PLAN, ["flo", "step", "tstart", "twin", "vdd"])
    record = read_record(Path(folder) / resp.RECORD, ["v(out_p)", "v(out_n)", "v(emf_d)"])
    offsets, gains_db, _ = resp.tone_gains(record, plan)
    return offsets, gains_db


def main(target, runs):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for run in runs:
        label, folder = run.split("=", 1)
        offsets, gains = tone_gains(folder)
        axis.plot(offsets / 1e6, gains, "o-", markersize=3, label=label)
    axis.set_xlabel("offset from fLO (MHz)")
    axis.set_ylabel("gain re matched load (dB)")
    axis.set_ylim(-50, 10)
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
