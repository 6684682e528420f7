# ==============================================================================
# wakeplot.py      wake-up plot for the datasheet
# ==============================================================================
# python3 -m npfmeasure.wakeplot OUT.png LABEL=RUN_FOLDER ...

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import function
from .records import read_plan, read_record
from .spectrum import phasors

COLUMNS = ["v(out_p)", "v(out_n)", "v(emf_d)"]


def wake_curve(folder):
    plan = read_plan(Path(folder) / function.PLAN, ["flo", "inband", "blocker", "twin", "ten", "tfinal"])
    record = read_record(Path(folder) / function.RECORD, COLUMNS)
    flo, length = plan["flo"], plan["twin"]
    inband, blocker = flo + plan["inband"], flo + plan["blocker"]
    enable, stop = plan["ten"], plan["tfinal"]
    time = record["time"]
    out = record["v(out_p)"] - record["v(out_n)"]
    emf = np.abs(phasors(time, record["v(emf_d)"], stop - length, length, [inband])[0])
    cleaned = function.without_flo_line(time, out, flo, enable, stop, length)
    centres, gains = function.sliding_gain(time, cleaned, emf, inband, [2 * flo - inband, blocker],
                                           enable, stop)
    return (centres - enable) * 1e9, gains


def main(target, runs):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for run in runs:
        label, folder = run.split("=", 1)
        times, gains = wake_curve(folder)
        axis.plot(times, gains, label=label)
    axis.set_xlabel("time from en_req (ns)")
    axis.set_ylabel("in-band gain re matched load (dB)")
    axis.set_ylim(-20, 6)
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
