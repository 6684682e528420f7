# ==============================================================================
# test_model.py      LPTV model against closed-form answers
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

import npfmodel.__main__ as cli
from npfmeasure.resp import band_edges
from npfmodel.figures import Model, db, peak_split, response_figures, section_peak
from npfmodel.lptv import harmonic_transfer, truncated_transfer
from npfmodel.noise import noise_figure
from npfmodel.params import ParameterError, Params, load

CASES = Path(__file__).parent / "cases"
TT    = CASES / "model_tt.toml"
FLO   = 8e8
C_D   = 25e-12


def ideal(**changes):
    """A section with near-ideal switches, no C_s, no transconductors and no losses."""
    values = dict(
        corner="ideal", temp_c=27.0, r_source_ohm=100.0, c_in_f=0.0, c_s_f=math.inf,
        c_x_f=1e-15, r_on_ohm=1.0, gap_s=0.0, c_d_f=C_D, c_p_f=0.0, r_d_ohm=math.inf,
        g_m_s=0.0, g_out_s=0.0, r_on_out_ohm=0.01, c_o_f=1e-15, a_out=1.0,
        out_pole_hz=1e15, gm_noise_a2_hz=0.0, out_noise_v2_hz=0.0)
    values.update(changes)
    return Params(**values)


def charge_shared(**changes):
    """Sections fed through a small C_s from a stiff source, so neither loads the other."""
    values = dict(r_source_ohm=1e-3, c_in_f=1e-15, c_s_f=0.2e-12, c_x_f=0.0, r_on_ohm=0.01)
    values.update(changes)
    return ideal(**values)


def shared_pole(params, flo=FLO):
    """f_RC of charge sharing: the C_s of each side dumps C_s (v_prev - v) into a
    baseband node of 2 C_d every half period, so f_RC = fLO C_s / (2 pi C_d), and
    the same charge turns the baseband phasor the other way, to fLO - f_RC."""
    return flo * params.c_s_f / (2 * math.pi * params.c_d_f)


def edges(model, output, span, points=2001):
    offsets = np.linspace(-span, span, points) + 1e3
    return band_edges(offsets, db(model.transfer(FLO + offsets, output)))


# ------------------------------------------------------------------------------
# One section
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("c_d, r_d, g_out", [
    (25e-12, math.inf, 0.0),
    (100e-12, math.inf, 0.0),
    (25e-12, 200.0, 0.0),
    (25e-12, math.inf, 5e-3),
])
def test_ideal_section_bandwidth(c_d, r_d, g_out):
    """Each floating C_d meets the differential source R_s + 2 R_on half the
    time, a quarter in each polarity, so on one side's node of 2 C_d the
    source acts as G_s = 1 / (R_s + 2 R_on). R_d across C_d adds G_d = 2 / R_d
    and the transconductors g_out. The RF band is then (G_s + G_d + g_out) /
    (2 pi C_d), without losses 1 / (2 pi (R_s + 2 R_on) C_d): the classic
    1 / (pi N R C) for N = 4 with R = R_s / 2 + R_on, one side's resistance.
    The lossless peak is the staircase's fundamental, 8 / pi^2 of one side's
    EMF on each side, so 16 / pi^2 of the matched-load voltage."""
    params = ideal(c_d_f=c_d, r_d_ohm=r_d, g_out_s=g_out)
    model = Model(params, FLO, sections=(1,))
    conductance = 1 / (100 + 2 * params.r_on_ohm) + 2 / r_d + g_out
    expected = conductance / (2 * math.pi * c_d)
    low, high = edges(model, "section1", 1.5 * expected)
    assert high - low == pytest.approx(expected, rel=0.01)
    if math.isinf(r_d) and g_out == 0:
        peak = np.abs(model.transfer(FLO + np.linspace(-0.1, 0.1, 41) * expected, "section1")).max()
        assert 20 * math.log10(peak) == pytest.approx(20 * math.log10(16 / math.pi ** 2), abs=0.05)


def test_ideal_section_folds_harmonics_by_their_order():
    """Driven through R_s, a baseband node averages the input over its quarter
    period, so a tone at k fLO arrives with sinc(k pi / 4) / sinc(pi / 4) = 1 / k."""
    model = Model(ideal(c_d_f=100e-12), FLO, sections=(1,))
    direct = db(model.transfer(FLO + 1e5, "section1"))
    assert direct - db(model.folded(3, 1e5, "section1")) == pytest.approx(20 * math.log10(3), abs=0.05)
    assert direct - db(model.folded(5, 1e5, "section1")) == pytest.approx(20 * math.log10(5), abs=0.05)


def test_series_capacitor_shift_and_width():
    params = charge_shared()
    model = Model(params, FLO, sections=(1,))
    pole = shared_pole(params)
    low, high = edges(model, "section1", 5 * pole)
    assert (high - low) / 2 == pytest.approx(pole, rel=0.02)
    assert (high + low) / 2 == pytest.approx(-pole, rel=0.02)


# ------------------------------------------------------------------------------
# Two sections
# ------------------------------------------------------------------------------

def test_shift_from_gm_and_its_sign_per_section():
    """f_b = g_m / (2 pi 2 C_d) = g_m / (4 pi C_d): section 1 moves up, section 2 down."""
    f_b = 2e6
    g_m = 4 * math.pi * C_D * f_b
    plain = Model(charge_shared(), FLO)
    turned = Model(charge_shared(g_m_s=g_m), FLO)
    for section, sign in ((1, +1), (2, -1)):
        move = section_peak(turned, section) - section_peak(plain, section)
        assert move == pytest.approx(sign * f_b, rel=0.02)


def test_maximally_flat_difference():
    """With f_b = f_RC the difference of the two sections is maximally flat,
    2.83 f_RC wide and symmetric about the sections' common centre."""
    params = charge_shared()
    pole = shared_pole(params)
    params = params.with_values(g_m_s=4 * math.pi * C_D * pole)
    model = Model(params, FLO)
    low, high = edges(model, "difference", 5 * pole)
    assert high - low == pytest.approx(2 * math.sqrt(2) * pole, rel=0.02)
    centre = (high + low) / 2
    assert centre == pytest.approx(-pole, rel=0.02)
    away = np.array([0.5, 1.0, 2.0, 4.0]) * pole
    above = db(model.transfer(FLO + centre + away))
    below = db(model.transfer(FLO + centre - away))
    assert np.max(np.abs(above - below)) < 0.1


@pytest.mark.parametrize("mismatch", [0.1, -0.1])
def test_gm_mismatch_splits_peaks(mismatch):
    """g_m1 = g_m (1 + m/2) and g_m2 = g_m (1 - m/2) split the peaks by m f_b."""
    f_b = 2e6
    params = charge_shared(g_m_s=4 * math.pi * C_D * f_b, gm_mismatch_sections=mismatch,
                           mismatch_given=True)
    assert peak_split(params, FLO) == pytest.approx(mismatch * f_b, rel=0.03)


@pytest.mark.parametrize("mismatch", [0.02, -0.02])
def test_worse_side_in_both_orders(mismatch):
    """Unequal section gains tilt the stopband one way or the other."""
    figures = response_figures(Model(load(TT).with_values(a_out_mismatch=mismatch), FLO))
    assert figures["rejection_db"] == min(figures["rej_lo_db"], figures["rej_hi_db"])
    assert figures["ur400_db"] == min(figures["ur400_lo_db"], figures["ur400_hi_db"])
    assert (figures["rej_lo_db"] > figures["rej_hi_db"]) == (mismatch > 0)
    assert abs(figures["rej_lo_db"] - figures["rej_hi_db"]) > 1.0


# ------------------------------------------------------------------------------
# Harmonic sums
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap", [40e-12, -40e-12])
def test_truncated_harmonic_matrix_converges_to_exact(gap):
    """A wide gap or overlap makes the segments uneven, so a wrong phase of a
    segment's harmonic shows in H_-4 and H_4."""
    model = Model(load(TT).with_values(gap_s=gap), FLO)
    frequency = FLO + 3.3e6
    orders = [0, -4, 4]
    exact = harmonic_transfer(model.network, frequency, orders, model.states)[:, 0, 0]
    errors = []
    for harmonics in (8, 32, 128):
        cut = truncated_transfer(model.network, frequency, harmonics)[:, 0, 0]
        picked = cut[[harmonics + order for order in orders]]
        errors.append(np.max(np.abs(picked - exact) / np.abs(exact)))
    assert errors[0] > errors[1] > errors[2]
    assert errors[2] < 0.01


def test_noise_of_ideal_section_is_its_folded_source():
    """Only the source is noisy. A harmonic (4k + 1) fLO folds in with 1 / (4k + 1),
    so cut at |n| <= 4K the noise factor is sum over |k| <= K of 1 / (4k + 1)^2,
    pi^2 / 8 in the limit."""
    model = Model(ideal(c_d_f=100e-12, r_on_ohm=0.01), FLO, sections=(1,))
    span = 1 / (2 * math.pi * 100 * 100e-12) / 2
    for harmonics in (16, 64):
        count = harmonics // 4
        expected = sum(1 / (4 * k + 1) ** 2 for k in range(-count, count + 1))
        figure, _ = noise_figure(model, (-span, span), points=4, harmonics=harmonics)
        assert figure == pytest.approx(10 * math.log10(expected), abs=0.02)
    assert 10 * math.log10(expected) == pytest.approx(10 * math.log10(math.pi ** 2 / 8), abs=0.05)


@pytest.mark.parametrize("group", ["r_d", "gm"])
def test_baseband_noise_against_source(group):
    """At baseband the source acts as a conductance G_s = 1 / R_s on one side's
    node and R_d as G_d = 2 / R_d, each with the density 2 k T G. With every
    fold of the source summed the source alone gives pi^2 / 8, so R_d at 290 K
    adds (G_d / G_s) pi^2 / 8. A transconductor that puts 4 k T / R_d into each
    node it drives adds the same."""
    harmonics = 64
    kt = 1.380649e-23 * 290.0
    changes = {"r_d": dict(r_d_ohm=200.0), "gm": dict(gm_noise_a2_hz=4 * kt / 200.0)}[group]
    params = ideal(c_d_f=100e-12, r_on_ohm=0.01, temp_c=16.85, **changes)
    model = Model(params, FLO, sections=(1,))
    span = 1 / (2 * math.pi * 100 * 100e-12) / 4
    count = harmonics // 4
    folded = sum(1 / (4 * k + 1) ** 2 for k in range(-count, count + 1))
    added = (2 / 200.0) / (1 / 100.0) * math.pi ** 2 / 8
    figure, shares = noise_figure(model, (-span, span), points=4, harmonics=harmonics)
    assert figure == pytest.approx(10 * math.log10(folded + added), abs=0.03)
    assert shares[group] == pytest.approx(added, rel=0.01)


def test_switch_noise_against_source():
    """One input switch conducts at a time, so the four act as R_on in series
    with the source's 50 ohm of one side, folded alike."""
    harmonics = 64
    model = Model(ideal(c_d_f=100e-12, r_on_ohm=5.0, temp_c=16.85), FLO, sections=(1,))
    span = 1 / (2 * math.pi * 110 * 100e-12) / 4
    count = harmonics // 4
    folded = sum(1 / (4 * k + 1) ** 2 for k in range(-count, count + 1))
    _, shares = noise_figure(model, (-span, span), points=4, harmonics=harmonics)
    assert shares["switches"] == pytest.approx(5.0 / 50.0 * folded, rel=0.02)
    assert shares["source"] == pytest.approx(folded - 1, rel=0.02)


def test_noise_sum_settles():
    model = Model(load(TT), FLO)
    band = response_figures(model)["edges"]
    figures = [noise_figure(model, band, points=3, harmonics=harmonics)[0] for harmonics in (16, 32, 64)]
    assert figures[0] < figures[1] < figures[2]
    assert figures[2] - figures[1] < 0.15


# ------------------------------------------------------------------------------
# Parameter file and command line
# ------------------------------------------------------------------------------

def test_command_line_prints_every_figure(capsys):
    assert cli.main([str(TT), "--flo", "8e8"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    values = dict(line.split(" = ") for line in lines)
    assert list(values) == list(cli.ORDER)
    assert all(math.isfinite(float(value)) for value in values.values())


def test_split_printed_only_with_mismatch(tmp_path, capsys):
    path = tmp_path / "mismatch.toml"
    path.write_text(TT.read_text() + "gm_mismatch_sections = 0.05\n")
    assert cli.main([str(path), "--flo", "8e8"]) == 0
    out = capsys.readouterr().out
    params = load(TT)
    f_b = params.g_m_s / (2 * math.pi * (2 * params.c_d_f + params.c_p_f))
    assert float(out.split("split_mhz = ")[1].split()[0]) == pytest.approx(0.05 * f_b / 1e6, rel=0.05)


def test_missing_file_fails(tmp_path, capsys):
    assert cli.main([str(tmp_path / "absent.toml"), "--flo", "8e8"]) != 0
    assert "missing" in capsys.readouterr().err
    with pytest.raises(ParameterError):
        load(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, complaint", [
    ("c_d_f = 25e-12\nr_on_ohm = = 10\n", "TOML"),
    ("\x00\x01binary", "TOML"),
])
def test_garbled_file_fails(tmp_path, capsys, text, complaint):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    assert cli.main([str(path), "--flo", "8e8"]) != 0
    assert complaint in capsys.readouterr().err


@pytest.mark.parametrize("edit, complaint", [
    (lambda text: text.replace("c_d_f", "# c_d_f"), "missing parameter(s) c_d_f"),
    (lambda text: text.replace("r_on_ohm     = 10.0", 'r_on_ohm = "ten"'), "not a number"),
    (lambda text: text.replace("r_on_ohm     = 10.0", "r_on_ohm = -10.0"), "must be above"),
    (lambda text: text + "r_off_ohm = 1e6\n", "unknown parameter"),
])
def test_incomplete_file_fails(tmp_path, capsys, edit, complaint):
    path = tmp_path / "broken.toml"
    path.write_text(edit(TT.read_text()))
    assert cli.main([str(path), "--flo", "8e8"]) != 0
    assert complaint in capsys.readouterr().err


def test_sweep_writes_figures_and_plots(tmp_path):
    from npfmodel import sweep
    assert sweep.main([str(TT), str(tmp_path), "--points", "2"]) == 0
    rows = (tmp_path / "figures.csv").read_text().splitlines()
    assert "estimate" in rows[0]
    assert len(rows) == 4
    for name in ("response.png", "passband.png", "figures.png"):
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
