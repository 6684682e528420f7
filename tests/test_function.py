# ==============================================================================
# test_function.py      wake-up and selectivity on records with known answers
# ==============================================================================

import numpy as np
import pytest

from npfmeasure import function
from npfmeasure.records import MeasureError
from synthetic import time_grid, write_plan, write_record

FLO     = 8e8
INBAND  = -10e6
BLOCKER = 150e6
EMF     = 8.9e-3


def ramp(start, stop):
    return lambda t: np.clip((t - start) / (stop - start), 0, 1)


def exponential(start, tau):
    return lambda t: np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)


def ringing(start, tau, period):
    """A rise that overshoots and rings about its final value."""
    def envelope(t):
        late = np.maximum(t - start, 0)
        return np.where(t > start, 1 - np.exp(-late / tau) * np.cos(2 * np.pi * late / period), 0.0)
    return envelope


def exact_wake(envelope, stop=420e-9):
    """Last time the envelope lies more than 1 dB from its final value."""
    t = np.arange(0, stop, 0.01e-9)
    level = 20 * np.log10(np.maximum(np.abs(envelope(t)), 1e-12))
    return t[np.nonzero(np.abs(level - level[-1]) > 1.0)[0][-1]]


def burst(envelope, inband_gain=1.0, blocker_gain=0.01, image_gain=0.05, flo_leak=0.0,
          stress=(1.2, 0.3), stop=520e-9, enable=100e-9, again_envelope=None,
          vgb_dip=(0.0, 20e-9), loen_delay=90e-9):
    """Two bursts: the first carries the figures, the second wakes 5 ns later."""
    again = stop + 5e-9
    end = again + 330e-9
    time = time_grid(FLO, end)
    second = again_envelope or envelope
    shape = np.where(time <= stop, envelope(time - enable), second(time - again))
    shape = np.where((time > stop) & (time < again), 0.0, shape)
    emf = EMF * (np.sin(2 * np.pi * (FLO + INBAND) * time) + np.sin(2 * np.pi * (FLO + BLOCKER) * time + 1))
    out = EMF / 2 * shape * (inband_gain * np.sin(2 * np.pi * (FLO + INBAND) * time + 0.4)
                             + blocker_gain * np.sin(2 * np.pi * (FLO + BLOCKER) * time + 2)
                             + image_gain * np.sin(2 * np.pi * (FLO - INBAND) * time + 1.3))
    out += flo_leak * shape * np.cos(2 * np.pi * FLO * time)
    t_loen = enable + loen_delay
    depth, tau = vgb_dip
    vgb = 0.7 - depth * np.where(time > t_loen, np.exp(-(time - t_loen) / tau), 0.0)
    vgb += 0.01 * np.sin(2 * np.pi * FLO * time)
    loen = np.where((time > t_loen) & (time < stop), 1.2, 0.0)
    en = np.where((time > enable) & (time < stop) | (time > again), 1.2, 0.0)
    record = {
        "time": time,
        "v(out_p)": 0.9 + out / 2,
        "v(out_n)": 0.9 - out / 2,
        "v(emf_d)": emf,
        "vgs_sw": stress[0] * np.sin(2 * np.pi * FLO * time) ** 8,
        "vgd_sw": -stress[1] * np.sin(2 * np.pi * FLO * time) ** 2,
        "v(xdut.vgb)": vgb,
        "v(loen)": loen,
        "v(en)": en,
    }
    plan = {"flo": FLO, "inband": INBAND, "blocker": BLOCKER, "twin": 100e-9,
            "ten": enable, "tfinal": stop, "tagain": again, "tstop": end}
    return record, plan


def test_wake_of_linear_ramp():
    envelope = ramp(50e-9, 250e-9)
    figures = function.analyse(*burst(envelope))
    assert figures["wake_ns"] == pytest.approx(exact_wake(envelope) * 1e9, abs=2)
    assert figures["wake_ns"] == pytest.approx(50 + 200 * 10 ** (-1 / 20), abs=2)


def test_slower_ramp_reads_later():
    fast = function.analyse(*burst(ramp(50e-9, 150e-9)))["wake_ns"]
    slow = function.analyse(*burst(ramp(50e-9, 300e-9), again_envelope=ramp(50e-9, 150e-9)))["wake_ns"]
    assert slow - fast == pytest.approx(150 * 10 ** (-1 / 20), abs=3)


@pytest.mark.parametrize("tau", [20e-9, 40e-9, 60e-9])
def test_wake_of_exponential_rise(tau):
    envelope = exponential(40e-9, tau)
    exact = exact_wake(envelope) * 1e9
    assert exact == pytest.approx(40 + tau * 1e9 * np.log(1 / (1 - 10 ** (-1 / 20))), abs=1.5)
    wake = function.analyse(*burst(envelope))["wake_ns"]
    assert exact <= wake <= exact + 5


@pytest.mark.parametrize("tau, period", [(40e-9, 80e-9), (30e-9, 50e-9)])
def test_wake_of_overshoot(tau, period):
    envelope = ringing(40e-9, tau, period)
    t = np.arange(0, 600e-9, 0.1e-9)
    assert 20 * np.log10(envelope(t).max()) > 1.0
    exact = exact_wake(envelope) * 1e9
    wake = function.analyse(*burst(envelope))["wake_ns"]
    assert exact <= wake <= exact + 5


def test_selectivity_and_gain():
    figures = function.analyse(*burst(ramp(50e-9, 150e-9), inband_gain=1.2, blocker_gain=0.012))
    assert figures["selectivity_db"] == pytest.approx(40.0, abs=0.05)
    assert figures["inband_gain_db"] == pytest.approx(20 * np.log10(1.2), abs=0.05)


# A component on fLO that grows with the wake, larger than the in-band signal,
# moved the reading of a 200 ns window by 4 to 8 ns. The 40 ns span passes a
# component 10 MHz away, so the line is taken out at its settled level; a
# line that grew with the tone is then over-corrected during the rise, and
# one stronger than -20 dBc is refused. The two cases below, at +1 and
# -9.5 dBc, are refused, and stay listed as misses.
@pytest.mark.xfail(strict=True, reason="a growing fLO leak above the signal is refused as too strong")
@pytest.mark.parametrize("sign", [1, -1])
def test_growing_leak_on_flo_leaves_wake(sign):
    clean = function.analyse(*burst(ramp(50e-9, 250e-9)))
    dirty = function.analyse(*burst(ramp(50e-9, 250e-9), flo_leak=sign * 5e-3))
    assert dirty["wake_ns"] == pytest.approx(clean["wake_ns"], abs=1.5)
    assert dirty["selectivity_db"] == pytest.approx(clean["selectivity_db"], abs=0.05)


@pytest.mark.xfail(strict=True, reason="an fLO leak of a third of the signal is refused as too strong")
@pytest.mark.parametrize("sign", [1, -1])
def test_small_growing_leak_on_flo(sign):
    clean = function.analyse(*burst(ramp(50e-9, 250e-9)))
    dirty = function.analyse(*burst(ramp(50e-9, 250e-9), flo_leak=sign * 1.5e-3))
    assert dirty["wake_ns"] == pytest.approx(clean["wake_ns"], abs=3)
    assert dirty["selectivity_db"] == pytest.approx(clean["selectivity_db"], abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_slight_growing_leak_on_flo(sign):
    clean = function.analyse(*burst(ramp(50e-9, 250e-9)))
    dirty = function.analyse(*burst(ramp(50e-9, 250e-9), flo_leak=sign * 4e-5))
    assert dirty["wake_ns"] == pytest.approx(clean["wake_ns"], abs=3.5)


# The extracted core reads an fLO line about 29 dB below the in-band tone at
# tt, which left a 0.5 dB ripple at 10 MHz on the gain before it was taken out.
@pytest.mark.parametrize("sign", [1, -1])
def test_growing_flo_line_of_extracted_level(sign):
    clean = function.analyse(*burst(ramp(50e-9, 250e-9)))
    dirty = function.analyse(*burst(ramp(50e-9, 250e-9), flo_leak=sign * 2.2e-4))
    assert dirty["wake_ns"] == pytest.approx(clean["wake_ns"], abs=1.0)
    assert dirty["wake_again_ns"] == pytest.approx(clean["wake_again_ns"], abs=1.0)


def test_steady_flo_line_of_extracted_level():
    record, plan = burst(exponential(40e-9, 20e-9))
    clean = function.analyse(record, plan)
    out = record["v(out_p)"] - record["v(out_n)"]
    out = out + 2.2e-4 * np.cos(2 * np.pi * FLO * record["time"] + 0.7)
    record["v(out_p)"], record["v(out_n)"] = 0.9 + out / 2, 0.9 - out / 2
    dirty = function.analyse(record, plan)
    assert dirty["wake_ns"] == pytest.approx(clean["wake_ns"], abs=1.0)
    assert dirty["flo_line_dbc"] == pytest.approx(20 * np.log10(2.2e-4 / (EMF / 2)), abs=0.2)


def test_leak_on_flo_is_refused_not_misread():
    with pytest.raises(MeasureError, match="too strong"):
        function.analyse(*burst(ramp(50e-9, 250e-9), flo_leak=1.5e-3))


def test_record_short_of_stop_fails():
    record, plan = burst(ramp(50e-9, 150e-9))
    plan["tstop"] += 20e-9
    with pytest.raises(MeasureError, match="short of"):
        function.analyse(record, plan)


def test_plan_value_cut_inside_number_fails(tmp_path, monkeypatch, capsys):
    record, plan = burst(ramp(50e-9, 150e-9))
    write_record(tmp_path / function.RECORD, record)
    write_plan(tmp_path / function.PLAN, plan)
    text = (tmp_path / function.PLAN).read_text().rstrip("\n")
    (tmp_path / function.PLAN).write_text(text[:-5])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert function.main() == 1
    assert "cut short" in capsys.readouterr().err


@pytest.mark.parametrize("stress", [(1.3, 0.4), (0.4, 1.35)])
def test_stress_takes_worse_of_source_and_drain(stress):
    figures = function.analyse(*burst(ramp(50e-9, 150e-9), stress=stress))
    assert figures["vgs_peak_v"] == pytest.approx(max(stress), abs=0.01)


def test_unsettled_burst_fails():
    with pytest.raises(MeasureError, match="not settled"):
        function.analyse(*burst(ramp(50e-9, 900e-9)))


def test_missing_plan_fails(tmp_path, monkeypatch):
    record, plan = burst(ramp(50e-9, 150e-9))
    write_record(tmp_path / function.RECORD, record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert function.main() == 1


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    record, plan = burst(ramp(50e-9, 150e-9))
    del record["vgd_sw"]
    write_record(tmp_path / function.RECORD, record)
    write_plan(tmp_path / function.PLAN, plan)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert function.main() == 1
    assert "vgd_sw is missing" in capsys.readouterr().err


def test_second_wake_read_apart():
    figures = function.analyse(*burst(ramp(50e-9, 150e-9), again_envelope=ramp(20e-9, 220e-9)))
    assert figures["wake_ns"] == pytest.approx(50 + 100 * 10 ** (-1 / 20), abs=2)
    assert figures["wake_again_ns"] == pytest.approx(20 + 200 * 10 ** (-1 / 20), abs=2)


@pytest.mark.parametrize("depth, tau", [(0.5, 20e-9), (0.2, 40e-9)])
def test_gate_bias_dip_and_recovery(depth, tau):
    figures = function.analyse(*burst(ramp(50e-9, 150e-9), vgb_dip=(depth, tau)))
    assert figures["vgb_dip_v"] == pytest.approx(depth, rel=0.15)
    assert figures["vgb_recovery_ns"] == pytest.approx(tau * 1e9 * np.log(depth / 0.05), abs=4)


def test_gate_bias_without_loen_fails():
    record, plan = burst(ramp(50e-9, 150e-9))
    record["v(loen)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError, match="no rising edge"):
        function.analyse(record, plan)


def test_flo_line_level():
    clean = function.analyse(*burst(ramp(50e-9, 150e-9)))
    assert clean["flo_line_dbc"] < -80
    figures = function.analyse(*burst(ramp(50e-9, 150e-9), flo_leak=4e-5))
    assert figures["flo_line_dbc"] == pytest.approx(20 * np.log10(4e-5 / (EMF / 2)), abs=0.2)
