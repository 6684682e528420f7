# ==============================================================================
# test_model_bench.py      block readings of the model bench
# ==============================================================================

import math

import numpy as np
import pytest

from npfmeasure import resp, tones
from npfmeasure.records import MeasureError
from npfmodel import blocks
from npfmodel.figures import Model, response_figures
from npfmodel.params import load
from synthetic import flat_top, resp_record

OMEGA = 2 * math.pi * blocks.STATIC_HZ


def echoed(y, pins=blocks.HELD, copy=1, seed=3):
    """ac lines as the static deck echoes them, for a known admittance matrix."""
    rng = np.random.default_rng(seed)
    size = len(pins)
    voltages = np.eye(size) + 0.01 * (rng.normal(size=(size, size)) + 1j * rng.normal(size=(size, size)))
    currents = -(y @ voltages)
    lines = []
    for column, drive in enumerate(pins):
        for row, pin in enumerate(pins):
            v, i = voltages[row, column], currents[row, column]
            lines.append(f"ac {drive} {pin} {copy} {v.real:.12g} {v.imag:.12g} {i.real:.12g} {i.imag:.12g}")
    return "\n".join(lines)


def core_matrix(c_d=25e-12, c_p=1.2e-12, g_node=1.1e-3, g_m=2.9e-3, c_s=1e-12, c_x=0.2e-12,
                c_in=0.1e-12, gm_signs=None):
    """Admittance of the held pins for a core with known elements."""
    pins = blocks.HELD
    y = np.zeros((len(pins), len(pins)), dtype=complex)

    def branch(a, b, value):
        i, j = pins.index(a), pins.index(b)
        y[i, i] += value
        y[j, j] += value
        y[i, j] -= value
        y[j, i] -= value

    def ground(a, value):
        y[pins.index(a), pins.index(a)] += value

    for pair in ("s1i", "s1q", "s2i", "s2q"):
        branch(pair + "p", pair + "m", 1j * OMEGA * c_d + g_node / 2)
        ground(pair + "p", 1j * OMEGA * c_p)
        ground(pair + "m", 1j * OMEGA * c_p)
    signs = gm_signs or {cell: sign for cell, (_, _, sign) in blocks.CELLS.items()}
    for cell, (source, target, _) in blocks.CELLS.items():
        for out, polarity_out in (("p", 1), ("m", -1)):
            for inp, polarity_in in (("p", 1), ("m", -1)):
                y[pins.index(target + out), pins.index(source + inp)] += (
                    signs[cell] * g_m * polarity_out * polarity_in / 2)
    for bank in ("xbank1", "xbank2"):
        branch("in_p", bank + "_xp", 1j * OMEGA * c_s)
        branch("in_n", bank + "_xn", 1j * OMEGA * c_s)
        ground(bank + "_xp", 1j * OMEGA * c_x)
        ground(bank + "_xn", 1j * OMEGA * c_x)
    ground("in_p", 1j * OMEGA * c_in)
    ground("in_n", 1j * OMEGA * c_in)
    for pin in blocks.READBACK:
        ground(pin, 1j * OMEGA * 0.2e-12)
    return y


# ------------------------------------------------------------------------------
# Admittance and core parameters
# ------------------------------------------------------------------------------

def test_admittance_reads_back_through_sense_drops():
    y = core_matrix()
    assert np.allclose(blocks.admittance(echoed(y), 1), y, rtol=1e-8, atol=1e-12)


def test_core_parameters_known_answer():
    y = core_matrix()
    off = core_matrix(g_node=0.0, g_m=0.0)
    values, gm = blocks.static_parameters(y, 2.5e3, off)
    assert values["c_d_f"] == pytest.approx(25e-12, rel=1e-6)
    assert values["c_p_f"] == pytest.approx(1.2e-12, rel=1e-6)
    assert values["g_m_s"] == pytest.approx(2.9e-3, rel=1e-6)
    # the node conductance is 2 / R_d + g_out, one side of the floating g_node
    assert values["g_out_s"] == pytest.approx(1.1e-3 - 2 / 2.5e3, rel=1e-6)
    assert values["c_s_f"] == pytest.approx(1e-12, rel=1e-6)
    assert values["c_x_f"] == pytest.approx(0.2e-12, rel=1e-6)
    assert values["c_in_f"] == pytest.approx(0.1e-12, rel=1e-6)
    assert all(value == pytest.approx(2.9e-3, rel=1e-6) for value in gm.values())


def test_swapped_output_pair_reads_negative():
    signs = {cell: sign for cell, (_, _, sign) in blocks.CELLS.items()}
    signs["gm2qi"] = -signs["gm2qi"]
    gm = blocks.transconductances(core_matrix(gm_signs=signs))
    assert gm["gm2qi"] == pytest.approx(-2.9e-3, rel=1e-6)
    assert gm["gm1iq"] == pytest.approx(2.9e-3, rel=1e-6)


def test_missing_admittance_line_fails():
    text = "\n".join(echoed(core_matrix()).splitlines()[:-1])
    with pytest.raises(MeasureError, match="missing"):
        blocks.admittance(text, 1)


def test_garbled_admittance_line_fails():
    lines = echoed(core_matrix()).splitlines()
    lines[5] = lines[5][:30] + "Note: Starting dynamic gmin stepping"
    with pytest.raises(MeasureError, match="unreadable|not a number"):
        blocks.admittance("\n".join(lines), 1)


def test_value_that_is_not_a_number_fails():
    lines = echoed(core_matrix()).splitlines()
    words = lines[7].split()
    words[-1] = "nan"
    lines[7] = " ".join(words)
    with pytest.raises(MeasureError, match="not finite"):
        blocks.admittance("\n".join(lines), 1)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def sample(g1iq, g1qi, g2iq, g2qi):
    return {"gm1iq": g1iq, "gm1qi": g1qi, "gm2iq": g2iq, "gm2qi": g2qi}


def test_section_and_iq_mismatch_known_answer():
    high, low = 1.01, 0.99
    sections, iq, per_section, per_iq = blocks.mismatch(
        [sample(high, high, low, low), sample(low, low, high, high)])
    assert sections == pytest.approx(0.02, rel=1e-9)
    assert iq == pytest.approx(0.0, abs=1e-12)
    assert per_section[0] == pytest.approx(0.02) and per_section[1] == pytest.approx(-0.02)

    sections, iq, _, _ = blocks.mismatch([sample(high, low, high, low), sample(1, 1, 1, 1)])
    assert sections == pytest.approx(0.0, abs=1e-12)
    assert iq == pytest.approx(0.02 / math.sqrt(2), rel=1e-9)


def test_one_mismatch_sample_fails():
    with pytest.raises(MeasureError, match="two samples"):
        blocks.mismatch([sample(1, 1, 1, 1)])


def test_mismatch_header_switches_libraries_and_seed():
    header = ("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOShv.lib mos_tt\n"
              ".lib /kit/cornerRES.lib res_typ\n.option seed=1 reltol=1e-3 klu\n")
    text = blocks.mismatch_header(header, 7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text and "cornerMOShv.lib mos_tt_mismatch" in text
    assert "res_typ_mismatch" not in text
    assert "seed=7" in text and "seed=1" not in text


def test_header_without_mos_libraries_fails():
    with pytest.raises(MeasureError, match="MOS libraries"):
        blocks.mismatch_header("* tt\n.option seed=1\n", 7)


# ------------------------------------------------------------------------------
# Output stage
# ------------------------------------------------------------------------------

def test_stage_fit_known_answer():
    freqs = np.array([6.5e8, 8e8, 9.5e8])
    gain, pole, imbalance = 3.4, 1.2e9, 0.06
    shape = gain / (1 + 1j * freqs / pole)
    h1, h2 = shape * (1 + imbalance / 2), -shape * (1 - imbalance / 2)
    a_out, fitted, mismatch = blocks.stage_fit(freqs, h1, h2)
    assert a_out == pytest.approx(gain, rel=1e-9)
    assert fitted == pytest.approx(pole, rel=1e-9)
    assert mismatch == pytest.approx(imbalance, rel=1e-9)
    _, _, swapped = blocks.stage_fit(freqs, -h2, -h1)
    assert swapped == pytest.approx(-imbalance, rel=1e-9)


def stage_lines(freqs, transfer, c_o, drop=None):
    """os lines as the static deck echoes them, with the sense resistors' drop."""
    rng = np.random.default_rng(5)
    lines = []
    for point, freq in enumerate(freqs):
        weights = np.asarray(transfer(freq))
        y = np.eye(4) * 2j * math.pi * freq * c_o
        for column, drive in enumerate(blocks.READBACK):
            if (drive, point) == drop:
                continue
            voltages = np.eye(4)[:, column] + 0.01 * rng.normal(size=4)
            currents = -(y @ voltages)
            out = weights @ voltages
            fields = " ".join(f"{v.real:.12g} {v.imag:.12g} {i.real:.12g} {i.imag:.12g}"
                              for v, i in zip(voltages.astype(complex), currents))
            lines.append(f"os {drive} {point} 1 {freq:.12g} {out.real:.12g} {out.imag:.12g} {fields}")
    return "\n".join(lines)


def test_stage_transfers_known_answer():
    freqs = [6.5e8, 8e8, 9.5e8]

    def transfer(freq):
        # OUT = A ((O1P - O1M) - (O2P - O2M)) / (1 + j f / f_pole)
        gain = 1.5 / (1 + 1j * freq / 1.2e9)
        return np.array([gain, -gain, -gain, gain])
    frequencies, h1, h2, c_o = blocks.stage_transfers(stage_lines(freqs, transfer, 0.2e-12))
    assert frequencies == pytest.approx(freqs)
    a_out, pole, imbalance = blocks.stage_fit(frequencies, h1, h2)
    assert a_out == pytest.approx(1.5, rel=1e-6)
    assert pole == pytest.approx(1.2e9, rel=1e-6)
    assert imbalance == pytest.approx(0.0, abs=1e-9)
    assert c_o == pytest.approx(0.2e-12, rel=1e-6)


def test_stage_drive_missing_fails():
    def transfer(freq):
        return np.array([1.5, -1.5, -1.5, 1.5])
    with pytest.raises(MeasureError, match="lacks a drive"):
        blocks.stage_transfers(stage_lines([6.5e8, 8e8, 9.5e8], transfer, 0.2e-12, ("o2m", 1)))


def test_stage_that_adds_fails():
    freqs = np.array([6.5e8, 8e8, 9.5e8])
    shape = 3.4 / (1 + 1j * freqs / 1.2e9)
    with pytest.raises(MeasureError, match="passes nothing"):
        blocks.stage_fit(freqs, shape, shape)


# ------------------------------------------------------------------------------
# Switches and gap
# ------------------------------------------------------------------------------

def gate_waves(flo=8e8, gap=10e-12, low=0.4, high=1.6, points=8000, periods=4):
    time = np.linspace(0, periods / flo, points * periods + 1)
    quarter = 1 / (4 * flo)
    gates = []
    for phase in range(4):
        inside = ((time - phase * quarter) % (1 / flo)) < quarter - gap
        gates.append(np.where(inside, high, low))
    return time, gates


def test_phase_gap_known_answer():
    time, gates = gate_waves(gap=12e-12)
    assert blocks.phase_gap(time, gates, 1.0) == pytest.approx(12e-12, abs=0.5e-12)


def test_phase_overlap_is_negative():
    time, gates = gate_waves(gap=-8e-12)
    assert blocks.phase_gap(time, gates, 1.0) == pytest.approx(-8e-12, abs=0.5e-12)


def test_switch_resistance_known_answer():
    gates = np.linspace(0, 2, 201)
    table = (gates, np.clip(0.1 * (gates - 0.5), 0, None))
    levels = np.array([0.3] * 50 + [1.5] * 50)
    assert blocks.switch_resistance(levels, table, 0.6) == pytest.approx(10.0, rel=1e-6)


def test_gate_that_never_opens_fails():
    gates = np.linspace(0, 2, 201)
    with pytest.raises(MeasureError, match="never passes"):
        blocks.switch_resistance(np.full(10, 0.3), (gates, gates), 0.6)


def test_gate_above_sweep_fails():
    gates = np.linspace(0, 2, 201)
    with pytest.raises(MeasureError, match="above the swept"):
        blocks.switch_resistance(np.full(10, 2.2), (gates, gates), 0.6)


# ------------------------------------------------------------------------------
# Netlist and tone plan
# ------------------------------------------------------------------------------

NETLIST = """* core
.subckt npf_core VSS S1IP S1IM S1QP S1QM S2IP S2IM S2QP S2QM
XBANK1_XMI1P xp g1 S1IP VSS sg13_lv_nmos w=64u l=0.13u ng=16
X22 S1IM S1IP VSS rppd l=9.5u w=1u b=0
X9 S1QM S1QP VSS rppd l=9.5u w=1u b=0
X979 S2IP S2IM VSS rppd l=9.5u w=1u
+ b=0
X1003 S2QM S2QP VSS rppd l=9.5u w=1u b=0
.ends npf_core
"""


def test_damping_resistors_and_device_copy():
    _, body = blocks.subcircuit(NETLIST, "npf_core")
    found = blocks.damping_resistors(body)
    assert set(found) == {"s1i", "s1q", "s2i", "s2q"}
    assert found["s2i"].endswith("b=0")
    copy = blocks.device_copy(blocks.instance(body, "XBANK1_XMI1P"), "XSW", ("d", "g", "s", "0"))
    assert copy == "XSW d g s 0 sg13_lv_nmos w=64u l=0.13u ng=16"


def test_missing_damping_resistor_fails():
    _, body = blocks.subcircuit(NETLIST.replace("X9 S1QM S1QP", "X9 S1QM NX"), "npf_core")
    with pytest.raises(MeasureError, match="s1q"):
        blocks.damping_resistors(body)


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="not in the netlist"):
        blocks.subcircuit(NETLIST, "npf_top")


def test_coarse_plan_reads_as_the_response_bench():
    step, outer = 1e7, 13

    def response(offset):
        return flat_top(offset, 8e6, 8e6, gain_db=1.0)
    record, plan = resp_record(8e8, step, response, outer=outer)
    figures = resp.analyse(record, plan)
    assert figures["gain_db"] == pytest.approx(1.0, abs=0.6)
    expected = figures["gain_db"] - 20 * np.log10(abs(response(150e6)))
    assert figures["rej_hi_db"] == pytest.approx(expected, abs=0.05)
    assert figures["rej_hi_db"] > 40


def test_plan_whose_tones_reach_the_blockers_fails():
    with pytest.raises(ValueError, match="reach the blockers"):
        tones.offsets(1e7, 15)
    with pytest.raises(ValueError, match="odd multiple"):
        tones.offsets(1e7, 12)


def test_model_reads_the_coarse_plan(tmp_path):
    params = load("tests/cases/model_tt.toml")
    model = Model(params, 8e8)
    coarse = response_figures(model, 1e7, 13)
    fine = response_figures(model)
    # both read the same tones at +/-150 MHz, against a centre read through other tones
    assert coarse["rej_lo_db"] - coarse["gain_db"] == pytest.approx(
        fine["rej_lo_db"] - fine["gain_db"], abs=1e-9)
