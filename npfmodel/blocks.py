# ==============================================================================
# blocks.py      model parameters from block simulations
# ==============================================================================

import math
import re

import numpy as np

from npfmeasure.records import MeasureError

BOLTZMANN = 1.380649e-23

# held pins of the static bench, P before M
BASEBAND = ("s1ip", "s1im", "s1qp", "s1qm", "s2ip", "s2im", "s2qp", "s2qm")
READBACK = ("o1p", "o1m", "o2p", "o2m")
INPUTS   = ("in_p", "in_n")
SWITCHES = ("xbank1_xp", "xbank1_xn", "xbank2_xp", "xbank2_xn")
HELD     = BASEBAND + READBACK + INPUTS + SWITCHES

# transconductor: input pair, output pair and the sign of (i_OUTP - i_OUTM)
# into the held pins per (v_INP - v_INM), as npf_core wires it
CELLS = {
    "gm1iq": ("s1i", "s1q", +1),
    "gm1qi": ("s1q", "s1i", -1),
    "gm2iq": ("s2i", "s2q", -1),
    "gm2qi": ("s2q", "s2i", +1),
}

STATIC_HZ = 1e7
SENSE_OHM = 1.0


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def statements(text):
    """SPICE statements with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = stripped.split("$")[0].rstrip() if " $" in stripped else stripped
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError("netlist starts with a continuation line")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuit(text, name):
    """(ports, body statements) of one .subckt."""
    lines = statements(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return words[2:], body
                body.append(inner)
            raise MeasureError(f"subcircuit {name} has no .ends")
    raise MeasureError(f"subcircuit {name} is not in the netlist")


def instance(body, name):
    for line in body:
        if line.split()[0].lower() == name.lower():
            return line
    raise MeasureError(f"instance {name} is not in the netlist")


def damping_resistors(core_body):
    """rppd statements that join the P and M pins of each baseband pair."""
    found = {}
    for line in core_body:
        words = line.split()
        if len(words) > 4 and words[4].lower() == "rppd":
            pins = {words[1].lower(), words[2].lower()}
            for pair in ("s1i", "s1q", "s2i", "s2q"):
                if pins == {pair + "p", pair + "m"}:
                    found.setdefault(pair, []).append(line)
    missing = [pair for pair in ("s1i", "s1q", "s2i", "s2q") if len(found.get(pair, [])) != 1]
    if missing:
        raise MeasureError(f"no single R_d across {', '.join(missing)} in the core netlist")
    return {pair: lines[0] for pair, lines in found.items()}


def device_copy(line, name, nodes):
    """A kit device statement renamed and moved to other nodes, its parameters kept."""
    words = line.split()
    count = len(nodes)
    return " ".join([name] + list(nodes) + words[1 + count:])


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def tagged(log, tag, fields):
    """Rows of a tag echoed by a deck: tag, then fields words each."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 1 + fields:
            raise MeasureError(f"unreadable {tag} line: {line.strip()!r}")
        rows.append(words[1:])
    return rows


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"not a number in the simulator output: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"value that is not finite in the simulator output: {text!r}")
    return value


def admittance(log, copy, pins=HELD):
    """Y of the held pins, current into the circuit per volt, from one drive per pin.

    Each drive reports every pin's voltage and every hold source's current,
    so Y = I V^-1 holds whatever the sense resistors drop.
    """
    voltages = np.zeros((len(pins), len(pins)), dtype=complex)
    currents = np.zeros_like(voltages)
    seen = set()
    for drive, pin, k, v_re, v_im, i_re, i_im in tagged(log, "ac", 7):
        if int(number(k)) != copy or drive not in pins or pin not in pins:
            continue
        column, row = pins.index(drive), pins.index(pin)
        voltages[row, column] = complex(number(v_re), number(v_im))
        currents[row, column] = -complex(number(i_re), number(i_im))
        seen.add((drive, pin))
    missing = len(pins) ** 2 - len(seen)
    if missing:
        raise MeasureError(f"{missing} admittance readings of copy {copy} are missing")
    return currents @ np.linalg.inv(voltages)


# ------------------------------------------------------------------------------
# Parameters from the admittance matrix
# ------------------------------------------------------------------------------

def pair_node(y, pins, pair, plus="p", minus="m"):
    """Half-circuit admittance of a differential pair, P to ground with M mirrored."""
    p, m = pins.index(pair + plus), pins.index(pair + minus)
    return (y[p, p] - y[p, m] - y[m, p] + y[m, m]) / 2


def transfer(y, pins, source, target):
    """(i_P - i_M) into the target pins per (v_P - v_M) on the source pins."""
    sp, sm = pins.index(source + "p"), pins.index(source + "m")
    tp, tm = pins.index(target + "p"), pins.index(target + "m")
    return (y[tp, sp] - y[tp, sm] - y[tm, sp] + y[tm, sm]) / 2


def transconductances(y, pins=HELD):
    """g_m of each npf_gm, signed so that the wiring of npf_core gives a positive value."""
    return {cell: sign * transfer(y, pins, source, target).real
            for cell, (source, target, sign) in CELLS.items()}


def static_parameters(y, r_d, y_off, frequency=STATIC_HZ, pins=HELD):
    """Capacitances and conductances of the core and the stage's input, one side each.

    y is taken with the transconductors running and y_off powered down. The
    running cells' common-mode control couples P and M through VDDG and VCM,
    so C_d is read from y_off, and C_p is what the running node holds beyond
    2 C_d.
    """
    omega = 2 * math.pi * frequency
    pairs = ("s1i", "s1q", "s2i", "s2q")
    nodes = [pair_node(y, pins, pair) for pair in pairs]
    mutual = [-(y_off[pins.index(pair + "p"), pins.index(pair + "m")]
                + y_off[pins.index(pair + "m"), pins.index(pair + "p")]).imag / (2 * omega)
              for pair in pairs]
    total = np.mean([node.imag / omega for node in nodes])
    c_d = float(np.mean(mutual))
    conductance = float(np.mean([node.real for node in nodes]))

    c_s = float(np.mean([-y[pins.index(inp), pins.index(sw)].imag / omega
                         for inp, sw in (("in_p", "xbank1_xp"), ("in_n", "xbank1_xn"),
                                         ("in_p", "xbank2_xp"), ("in_n", "xbank2_xn"))]))
    switch_nodes = [pair_node(y, pins, bank + "_x", "p", "n") for bank in ("xbank1", "xbank2")]
    c_x = float(np.mean([node.imag / omega for node in switch_nodes])) - c_s
    c_in = pair_node(y, pins, "in_", "p", "n").imag / omega - 2 * c_s
    c_o = float(np.mean([pair_node(y, pins, pair).imag / omega for pair in ("o1", "o2")]))

    gm = transconductances(y, pins)
    return {
        "c_d_f":   c_d,
        "c_p_f":   float(total - 2 * c_d),
        "c_s_f":   c_s,
        "c_x_f":   c_x,
        "c_in_f":  float(c_in),
        "c_o_f":   c_o,
        "r_d_ohm": r_d,
        "g_m_s":   float(np.mean(list(gm.values()))),
        "g_out_s": conductance - 2 / r_d,
    }, gm


def mismatch(samples):
    """RMS over samples of the section and I/Q mismatch of g_m.

    Each sample is a dict of the four cells' g_m. Section mismatch is
    (section 1 - section 2) / mean and I/Q mismatch (IQ cells - QI cells) / mean.
    """
    if len(samples) < 2:
        raise MeasureError("g_m mismatch needs at least two samples")
    sections, iq = [], []
    for gm in samples:
        if set(gm) != set(CELLS):
            raise MeasureError("a mismatch sample lacks a transconductor")
        mean = np.mean(list(gm.values()))
        if mean <= 0:
            raise MeasureError("a mismatch sample has no positive g_m")
        sections.append(((gm["gm1iq"] + gm["gm1qi"]) - (gm["gm2iq"] + gm["gm2qi"])) / (2 * mean))
        iq.append(((gm["gm1iq"] + gm["gm2iq"]) - (gm["gm1qi"] + gm["gm2qi"])) / (2 * mean))
    return (float(np.sqrt(np.mean(np.square(sections)))),
            float(np.sqrt(np.mean(np.square(iq)))), sections, iq)


# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------

def stage_fit(frequencies, h1, h2):
    """A_out, its pole and the sections' gain mismatch from the stage's transfers.

    h1 and h2 are OUT_P - OUT_N per (O1P - O1M) and per (O2P - O2M). The
    model's stage gives A (1 + a/2) and -A (1 - a/2) with A / (1 + j f / f_pole),
    so 1 / H is a straight line in f for H = (h1 - h2) / 2.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    h1, h2 = np.asarray(h1, dtype=complex), np.asarray(h2, dtype=complex)
    if len(frequencies) < 2:
        raise MeasureError("the stage fit needs at least two frequencies")
    combined = (h1 - h2) / 2
    if np.any(np.abs(combined) == 0):
        raise MeasureError("the output stage passes nothing")
    inverse = 1 / combined
    a_out = 1 / np.mean(inverse.real)
    slope = np.polyfit(frequencies, inverse.imag, 1)[0]
    if a_out <= 0 or slope <= 0:
        raise MeasureError(f"the output stage does not fit a gain over one pole "
                           f"(A = {a_out:.3g}, slope {slope:.3g})")
    middle = len(frequencies) // 2
    imbalance = (abs(h1[middle]) - abs(h2[middle])) / ((abs(h1[middle]) + abs(h2[middle])) / 2)
    return float(a_out), float(1 / (a_out * slope)), float(imbalance)


def stage_transfers(log, copy=1):
    """h1 and h2 at each frequency, and C_O at the middle one, from the read-back drives.

    Each of the four read-back pins is driven alone; every drive reports the
    output, the pins' voltages and the hold sources' currents, so the
    transfers and the pins' admittance follow whatever the sense resistors drop.
    """
    rows = [row for row in tagged(log, "os", 22) if int(number(row[2])) == copy]
    by_point = {}
    for drive, point, _, freq, out_re, out_im, *pins in rows:
        values = [number(text) for text in pins]
        voltages = [complex(values[4 * k], values[4 * k + 1]) for k in range(4)]
        currents = [-complex(values[4 * k + 2], values[4 * k + 3]) for k in range(4)]
        by_point.setdefault(int(number(point)), {})[drive] = (
            number(freq), complex(number(out_re), number(out_im)), voltages, currents)
    if not by_point:
        raise MeasureError("no output stage readings")
    frequencies, h1, h2, c_o = [], [], [], []
    for point in sorted(by_point):
        drives = by_point[point]
        if set(drives) != set(READBACK):
            raise MeasureError(f"output stage point {point} lacks a drive")
        matrix = np.array([drives[d][2] for d in READBACK]).T
        outputs = np.array([drives[d][1] for d in READBACK])
        gains = np.linalg.solve(matrix.T, outputs)
        y = np.array([drives[d][3] for d in READBACK]).T @ np.linalg.inv(matrix)
        frequency = drives[READBACK[0]][0]
        frequencies.append(frequency)
        # (O1P - O1M) = 1 puts +1/2 on O1P and -1/2 on O1M
        h1.append((gains[0] - gains[1]) / 2)
        h2.append((gains[2] - gains[3]) / 2)
        c_o.append(np.mean([pair_node(y, READBACK, pair).imag for pair in ("o1", "o2")])
                   / (2 * math.pi * frequency))
    return frequencies, h1, h2, float(c_o[len(c_o) // 2])


# ------------------------------------------------------------------------------
# Noise and switches
# ------------------------------------------------------------------------------

def noise_density(log, tag):
    rows = tagged(log, tag, 1)
    if len(rows) != 1:
        raise MeasureError(f"expected one {tag} reading, found {len(rows)}")
    value = number(rows[0][0])
    if value < 0:
        raise MeasureError(f"{tag} is a negative noise density")
    return value


def gm_noise(densities, r_d, temp_c, sense_ohm=SENSE_OHM):
    """Differential-mode output noise of one npf_gm, (i_P - i_M) / 2, less R_d's share.

    densities are the noise voltages across the sense resistors of each
    output pair, in V/sqrt(Hz).
    """
    kt = BOLTZMANN * (temp_c + 273.15)
    current = np.mean([(d / sense_ohm) ** 2 / 4 for d in densities])
    return float(current - 4 * kt / r_d)


def conductance_table(log, tag):
    rows = tagged(log, tag, 2)
    if len(rows) < 3:
        raise MeasureError(f"too few {tag} points")
    table = np.array([[number(a), number(b)] for a, b in rows])
    return table[:, 0], table[:, 1]


def switch_resistance(gate_levels, table, on_threshold):
    """1 / mean conductance over the samples where the gate is above the threshold.

    gate_levels is the gate voltage on an even time grid, table the switch
    conductance against gate voltage.
    """
    levels = np.asarray(gate_levels, dtype=float)
    on = levels > on_threshold
    if not np.any(on):
        raise MeasureError("the switch gate never passes its conduction level")
    gates, conductances = table
    if levels[on].max() > gates.max():
        raise MeasureError(f"the gate reaches {levels[on].max():.3f} V, above the swept "
                           f"{gates.max():.3f} V")
    mean = np.interp(levels[on], gates, conductances).mean()
    if mean <= 0:
        raise MeasureError("the switch does not conduct")
    return float(1 / mean)


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_gap(time, gates, level):
    """Mean time from a phase's fall to the next phase's rise through level.

    gates holds the four gate waveforms in LO order. A negative gap is an
    overlap.
    """
    gaps = []
    for phase in range(4):
        falls = crossings(time, gates[phase], level, rising=False)
        rises = crossings(time, gates[(phase + 1) % 4], level, rising=True)
        if len(falls) < 2 or not len(rises):
            continue
        # a rise belongs to a fall within an eighth of a period either side
        reach = np.median(np.diff(falls)) / 8
        for fall in falls:
            nearest = rises[np.argmin(np.abs(rises - fall))]
            if abs(nearest - fall) < reach:
                gaps.append(nearest - fall)
    if len(gaps) < 8:
        raise MeasureError(f"only {len(gaps)} phase edges found at {level:.3f} V")
    return float(np.mean(gaps))


def parse_corner_temp(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_TEMP is not a temperature: {text!r}") from None


def mismatch_header(header, seed):
    """The corner's header with the MOS libraries' mismatch sections and a fixed seed."""
    lines, switched = [], 0
    for line in header.splitlines():
        match = re.match(r"(\.lib\s+\S+cornerMOS(?:lv|hv)\.lib\s+)(mos_\w+?)\s*$", line, re.I)
        if match and not match.group(2).endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            switched += 1
        if line.lower().startswith(".option"):
            line = re.sub(r"\bseed=\d+\s*", "", line)
            line = f"{line} seed={seed}"
        lines.append(line)
    if switched != 2:
        raise MeasureError(f"the header names {switched} MOS libraries, expected 2")
    return "\n".join(lines) + "\n"
