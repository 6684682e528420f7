# ==============================================================================
# synthetic.py      synthetic bench records with known answers
# ==============================================================================

import numpy as np

from npfmeasure import tones


def flat_top(offset, f_b, f_rc, gain_db=0.0, tilt=0.0):
    """Difference of two shifted one-pole sections, normalised to gain_db at fLO."""
    upper = 1 / (1 + 1j * (offset - f_b) / f_rc)
    lower = 1 / (1 + 1j * (offset + f_b) / f_rc)
    ratio = f_b / f_rc
    centre = 2 * ratio / (1 + ratio ** 2)
    return 10 ** (gain_db / 20) * (upper - lower) / centre * (1 + tilt * offset / 150e6)


def time_grid(flo, stop, seed=1):
    """Uneven time points as a simulator would give, about 64 a period."""
    rng = np.random.default_rng(seed)
    mean_step = 1 / (64 * flo)
    steps = mean_step * rng.uniform(0.5, 1.5, int(stop / mean_step * 1.05) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def resp_record(flo, step, response, settle=100e-9, centre_bin=0.0, centre_phase=0.0,
                supply_amps=-10e-3, products=(), twin=None, outer=None):
    """A settled response record; the window is half a step's period, as the deck's."""
    twin = 1 / (2 * step) if twin is None else twin
    offsets = np.array(tones.offsets(step, tones.OUTER if outer is None else outer))
    phases = np.array(tones.schroeder_phases(len(offsets)))
    stop = settle + twin
    time = time_grid(flo, stop)
    emf = np.zeros_like(time)
    out = np.zeros_like(time)
    for offset, phase in zip(offsets, phases):
        argument = 2 * np.pi * (flo + offset) * time + phase
        gain = response(offset)
        emf += tones.emf_peak() * np.sin(argument)
        out += tones.emf_peak() / 2 * np.abs(gain) * np.sin(argument + np.angle(gain))
        for harmonic, level in products:
            folded = 2 * np.pi * (harmonic * flo - offset) * time + phase
            out += tones.emf_peak() / 2 * np.abs(gain) * level * np.sin(folded)
    out += centre_bin * np.cos(2 * np.pi * flo * time + centre_phase)
    record = {
        "time": time,
        "v(out_p)": 0.9 + out / 2,
        "v(out_n)": 0.9 - out / 2,
        "v(emf_d)": emf,
        "i(vdd)": np.full_like(time, supply_amps),
    }
    plan = {"flo": flo, "step": step, "tstart": settle, "twin": twin, "vdd": 1.2}
    if outer is not None:
        plan["outer"] = outer
    return record, plan


def write_record(path, record):
    names = list(record)
    data = np.column_stack([record[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")


def write_plan(path, plan):
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name} {value:.9e}" for name, value in plan.items()) + "\n")
