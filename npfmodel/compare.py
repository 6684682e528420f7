# ==============================================================================
# compare.py      model response beside the transistors' tones
# ==============================================================================
# python3 -m npfmodel.compare OUT.png PARAMS.toml RESP_FOLDER ...

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from npfmeasure import resp
from npfmeasure.records import read_plan, read_record

from .figures import Model, db
from .params import load


def transistor_tones(folder):
    plan = read_plan(Path(folder) / resp.PLAN, ["flo", "step", "tstart", "twin", "vdd"])
    record = read_record(Path(folder) / resp.RECORD, ["v(out_p)", "v(out_n)", "v(emf_d)"])
    offsets, gains_db, _ = resp.tone_gains(record, plan)
    return plan["flo"], offsets, gains_db


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m npfmodel.compare OUT.png PARAMS.toml RESP_FOLDER ...", file=sys.stderr)
        return 2
    target, params = argv[0], load(argv[1])
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for index, folder in enumerate(argv[2:]):
        flo, offsets, gains = transistor_tones(folder)
        span = np.linspace(-160e6, 160e6, 321)
        colour = f"C{index}"
        axis.plot(span / 1e6, db(Model(params, flo).transfer(flo + span)), color=colour,
                  label=f"model, fLO {flo / 1e6:g} MHz")
        axis.plot(offsets / 1e6, gains, "o", color=colour, markersize=3,
                  label=f"transistors, fLO {flo / 1e6:g} MHz")
    axis.set_xlabel("Offset from fLO (MHz)")
    axis.set_ylabel("Gain re matched load (dB)")
    axis.set_ylim(-50, 10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
