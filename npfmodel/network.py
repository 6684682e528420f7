# ==============================================================================
# network.py      switched half circuit of the two sections
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN   = 1.380649e-23
T_REFERENCE = 290.0

# phase p (LO1..LO4) connects a switch node to IP, QP, IM, QM; on the P side
# an M node is the P node negated
PHASE_TARGETS = (("i", +1), ("q", +1), ("i", -1), ("q", -1))


@dataclass
class Segment:
    start: float
    length: float
    conductance: np.ndarray
    injection: np.ndarray


@dataclass
class Network:
    """C dv/dt = -G_k v + B_k u over segment k of one LO period.

    v holds the P-side node voltages of the differential mode. The M side
    mirrors P, so a switch from a P node to an M node is a conductance to
    the negated P node, and a floating C_d is 2 C_d to ground. u holds one
    side's source EMF (half the differential EMF, the voltage a matched load
    would see) in column 0, and the noise sources after it.
    """

    flo: float
    nodes: dict
    capacitance: np.ndarray
    segments: list
    outputs: np.ndarray
    output_names: list
    source_names: list
    source_density: np.ndarray

    @property
    def period(self):
        return 1.0 / self.flo


# ------------------------------------------------------------------------------
# LO timing
# ------------------------------------------------------------------------------

def phase_windows(flo, gap):
    """(start, length, phases on) for the segments of one period.

    Phase p conducts from (p - 1) T/4 for T/4 - gap. A negative gap is an
    overlap, in which the next phase is already on.
    """
    period = 1.0 / flo
    quarter = period / 4
    if not -quarter < gap < quarter:
        raise ValueError(f"a gap of {gap * 1e12:.1f} ps does not fit a {quarter * 1e12:.0f} ps phase")
    width = quarter - gap
    edges = {0.0}
    for phase in range(4):
        edges.add(round(phase * quarter, 18))
        edges.add(round((phase * quarter + width) % period, 18))
    edges = sorted(edges) + [period]
    windows = []
    for start, end in zip(edges[:-1], edges[1:]):
        if end - start <= 1e-18:
            continue
        middle = 0.5 * (start + end)
        on = tuple(p for p in range(4) if (middle - p * quarter) % period < width)
        windows.append((start, end - start, on))
    return windows


# ------------------------------------------------------------------------------
# Stamps
# ------------------------------------------------------------------------------

def stamp_branch(matrix, a, b, value, sign=+1):
    """Conductance (or capacitance) from node a to sign times node b."""
    matrix[a, a] += value
    matrix[b, b] += value
    matrix[a, b] -= sign * value
    matrix[b, a] -= sign * value


def branch_injection(size, a, b, value, sign=+1):
    """Node currents of a unit voltage in series with a branch from a to sign b."""
    column = np.zeros(size)
    column[a] -= value
    column[b] += sign * value
    return column


# ------------------------------------------------------------------------------
# Half circuit
# ------------------------------------------------------------------------------

def node_map(sections, series):
    names = ["in"]
    for s in sections:
        names += ([f"x{s}"] if series else []) + [f"i{s}", f"q{s}", f"o{s}"]
    nodes = {name: index for index, name in enumerate(names)}
    if not series:
        nodes.update({f"x{s}": 0 for s in sections})
    return nodes, len(names)


def capacitance(p, nodes, size, sections):
    cap = np.zeros((size, size))
    cap[0, 0] += p.c_in_f
    for s in sections:
        x = nodes[f"x{s}"]
        if x != 0:
            stamp_branch(cap, 0, x, p.c_s_f)
        cap[x, x] += p.c_x_f
        for name in ("i", "q"):
            cap[nodes[f"{name}{s}"], nodes[f"{name}{s}"]] += 2 * p.c_d_f + p.c_p_f
        cap[nodes[f"o{s}"], nodes[f"o{s}"]] += p.c_o_f
    return cap


def fixed_conductance(p, nodes, size, sections):
    """Source, R_d, g_out and the polyphase transconductors.

    Section 1's cells put -g_m v_i into q and +g_m v_q into i, so the
    baseband phasor v_i + j v_q turns at -g_m / (2 C_d + C_p) rad/s, which the
    read-back places at fLO + f_b with f_b = g_m / (2 pi (2 C_d + C_p)), or
    g_m / (4 pi C_d) without C_p. Section 2 turns the other way.
    """
    g = np.zeros((size, size))
    g[0, 0] += 2.0 / p.r_source_ohm
    for s in sections:
        i, q = nodes[f"i{s}"], nodes[f"q{s}"]
        for node in (i, q):
            g[node, node] += 2.0 / p.r_d_ohm + p.g_out_s
        g_section = p.g_m_s * (1 + (0.5 if s == 1 else -0.5) * p.gm_mismatch_sections)
        turn = +1 if s == 1 else -1
        g[q, i] += turn * g_section * (1 + 0.5 * p.gm_mismatch_iq)
        g[i, q] -= turn * g_section * (1 - 0.5 * p.gm_mismatch_iq)
    return g


def noise_sources(p, nodes, sections):
    """Switched and steady noise sources with their one-sided densities.

    A P and an M copy of every element halve the density that the
    differential mode sees: 2 k T R_on for a switch, 4 k T / R_d for the
    floating R_d, k T0 R_s for the source. gm_noise_a2_hz is already the
    differential-mode density, (i_OUTP - i_OUTM) / 2.
    """
    kt = BOLTZMANN * (p.temp_c + 273.15)
    switched, steady = [], []
    for s in sections:
        for side, resistance in (("x", p.r_on_ohm), ("o", p.r_on_out_ohm)):
            group = "switch_in" if side == "x" else "switch_out"
            for phase in range(4):
                switched.append((f"{group}{s}_{phase + 1}", s, side, phase, resistance,
                                 2 * kt * resistance))
        for name in ("i", "q"):
            damping = 4 * kt / p.r_d_ohm if math.isfinite(p.r_d_ohm) else 0.0
            steady.append((f"r_d{s}{name}", nodes[f"{name}{s}"], damping))
        for name in ("i", "q"):
            steady.append((f"gm{s}{name}", nodes[f"{name}{s}"], p.gm_noise_a2_hz))
    return switched, steady


def build(params, flo, sections=(1, 2)):
    """The half circuit of the macro at one fLO.

    Elements on the P side:

        source      u through R_s / 2 into node in
        C_s         from in to each switch node x (a short where c_s_f is inf)
        C_X, C_O    x and o to ground
        C_d, C_p    2 C_d + C_p from i and from q to ground
        R_d, g_out  2 / R_d + g_out from i and from q to ground
        switches    in phase p, x to (+i, +q, -i, -q)[p] through R_on, and o
                    to the same node through R_on_out

    Output rows: the stage input (1 + a/2) o1 - (1 - a/2) o2 with a the
    stage's mismatch, then o1 and o2 alone. The output stage is time-invariant
    and applied afterwards.
    """
    p = params
    nodes, size = node_map(sections, math.isfinite(p.c_s_f))
    cap = capacitance(p, nodes, size, sections)
    fixed = fixed_conductance(p, nodes, size, sections)
    switched, steady = noise_sources(p, nodes, sections)

    source_names = ["signal", "source"] + [entry[0] for entry in switched + steady]
    densities = [0.0, BOLTZMANN * T_REFERENCE * p.r_source_ohm]
    densities += [entry[-1] for entry in switched + steady]

    # segments
    segments = []
    for start, length, on in phase_windows(flo, p.gap_s):
        conductance = fixed.copy()
        injection = np.zeros((size, len(source_names)))
        injection[0, :2] = 2.0 / p.r_source_ohm
        for s in sections:
            for phase in on:
                target, sign = PHASE_TARGETS[phase]
                b = nodes[f"{target}{s}"]
                stamp_branch(conductance, nodes[f"x{s}"], b, 1.0 / p.r_on_ohm, sign)
                stamp_branch(conductance, nodes[f"o{s}"], b, 1.0 / p.r_on_out_ohm, sign)
        for column, (_, s, side, phase, resistance, _) in enumerate(switched, start=2):
            if phase in on:
                target, sign = PHASE_TARGETS[phase]
                injection[:, column] = branch_injection(
                    size, nodes[f"{side}{s}"], nodes[f"{target}{s}"], 1.0 / resistance, sign)
        for column, (_, node, _) in enumerate(steady, start=2 + len(switched)):
            injection[node, column] = 1.0
        segments.append(Segment(start, length, conductance, injection))

    # outputs
    rows, output_names = [], []
    if len(sections) == 2:
        row = np.zeros(size)
        row[nodes["o1"]] = 1 + 0.5 * p.a_out_mismatch
        row[nodes["o2"]] = -(1 - 0.5 * p.a_out_mismatch)
        rows.append(row)
        output_names.append("difference")
    for s in sections:
        row = np.zeros(size)
        row[nodes[f"o{s}"]] = 1.0
        rows.append(row)
        output_names.append(f"section{s}")

    return Network(flo, nodes, cap, segments, np.array(rows), output_names,
                   source_names, np.array(densities))


def output_stage(params, frequency):
    """Gain from (O1P - O1M) - (O2P - O2M) to OUT_P - OUT_N: A_out / (1 + j f / f_pole)."""
    return params.a_out / (1 + 1j * np.asarray(frequency) / params.out_pole_hz)
