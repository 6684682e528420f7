# ==============================================================================
# test_resp.py      response measurement on records with known answers
# ==============================================================================

import math
import subprocess
import sys

import numpy as np
import pytest

from npfmeasure import resp, tones
from npfmeasure.records import MeasureError
from synthetic import flat_top, resp_record, write_plan, write_record

FLO  = 8e8
STEP = 2e6


def known(response, offset):
    return 20 * math.log10(abs(response(offset)))


def test_flat_top_gain_bandwidth_rejection():
    def response(offset):
        return flat_top(offset, 8e6, 8e6, gain_db=2.0)
    figures = resp.analyse(*resp_record(FLO, STEP, response))
    assert figures["gain_db"] == pytest.approx(2.0, abs=0.05)
    assert figures["bw_mhz"] == pytest.approx(2 * math.sqrt(2) * 8, abs=0.3)
    expected = 2.0 - known(response, 150e6)
    assert figures["rej_hi_db"] == pytest.approx(expected, abs=0.05)
    assert figures["rej_lo_db"] == pytest.approx(expected, abs=0.05)
    assert figures["ripple_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(12.0, rel=1e-6)


def test_halved_output_reads_six_db_lower():
    def response(offset):
        return 0.5 * flat_top(offset, 8e6, 8e6, gain_db=2.0)
    figures = resp.analyse(*resp_record(FLO, STEP, response))
    assert figures["gain_db"] == pytest.approx(2.0 - 6.02, abs=0.05)


@pytest.mark.parametrize("tilt", [0.4, -0.4])
def test_worse_side_in_both_orders(tilt):
    def response(offset):
        return flat_top(offset, 8e6, 8e6, tilt=tilt)
    figures = resp.analyse(*resp_record(FLO, STEP, response))
    low = known(response, 0) - known(response, -150e6)
    high = known(response, 0) - known(response, 150e6)
    assert figures["rej_lo_db"] == pytest.approx(low, abs=0.05)
    assert figures["rej_hi_db"] == pytest.approx(high, abs=0.05)
    assert figures["rejection_db"] == pytest.approx(min(low, high), abs=0.05)
    assert (figures["rej_lo_db"] > figures["rej_hi_db"]) == (tilt > 0)


@pytest.mark.parametrize("phase", [0.0, math.pi])
def test_component_on_flo_bin_leaves_figures(phase):
    def response(offset):
        return flat_top(offset, 8e6, 8e6)
    clean = resp.analyse(*resp_record(FLO, STEP, response))
    dirty = resp.analyse(*resp_record(FLO, STEP, response, centre_bin=0.02, centre_phase=phase))
    for name in ("gain_db", "bw_mhz", "rej_lo_db", "rej_hi_db"):
        assert dirty[name] == pytest.approx(clean[name], abs=0.01)
    assert dirty["centre_bin_mv"] == pytest.approx(20.0, rel=0.01)
    assert clean["centre_bin_mv"] < 0.01


def test_two_humps_give_ripple():
    def response(offset):
        return flat_top(offset, 9e6, 4.5e6)
    figures = resp.analyse(*resp_record(4e8, STEP, response))
    dense = np.linspace(-20e6, 20e6, 4001)
    curve = 20 * np.log10(np.abs(response(dense)))
    assert figures["ripple_db"] == pytest.approx(curve.max() - known(response, 0), abs=0.25)


def test_mild_humps_give_ripple_near_one_db():
    def response(offset):
        return flat_top(offset, 8e6, 4.8e6)
    figures = resp.analyse(*resp_record(4e8, STEP, response))
    dense = np.linspace(-20e6, 20e6, 4001)
    curve = 20 * np.log10(np.abs(response(dense)))
    assert figures["ripple_db"] == pytest.approx(curve.max() - known(response, 0), abs=0.25)


def test_band_edge_beyond_tones_fails():
    def response(offset):
        return flat_top(offset, 40e6, 40e6)
    with pytest.raises(MeasureError, match="outermost"):
        resp.analyse(*resp_record(FLO, STEP, response))


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    record, plan = resp_record(FLO, STEP, lambda offset: flat_top(offset, 8e6, 8e6))
    write_plan(tmp_path / resp.PLAN, plan)
    result = subprocess.run([sys.executable, "-m", "npfmeasure.resp"], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert result.returncode != 0
    assert "waveform file is missing" in result.stderr


def test_garbled_record_fails(tmp_path, monkeypatch):
    record, plan = resp_record(FLO, STEP, lambda offset: flat_top(offset, 8e6, 8e6))
    write_record(tmp_path / resp.RECORD, record)
    write_plan(tmp_path / resp.PLAN, plan)
    lines = (tmp_path / resp.RECORD).read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / resp.RECORD).write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert resp.main() == 1


def test_truncated_record_fails(tmp_path, monkeypatch):
    record, plan = resp_record(FLO, STEP, lambda offset: flat_top(offset, 8e6, 8e6))
    short = {name: values[: len(values) // 2] for name, values in record.items()}
    write_record(tmp_path / resp.RECORD, short)
    write_plan(tmp_path / resp.PLAN, plan)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert resp.main() == 1


def test_written_record_reads_back(tmp_path, monkeypatch, capsys):
    record, plan = resp_record(FLO, STEP, lambda offset: flat_top(offset, 8e6, 8e6, gain_db=1.0))
    write_record(tmp_path / resp.RECORD, record)
    write_plan(tmp_path / resp.PLAN, plan)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert resp.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(1.0, abs=0.05)


def test_deck_include_matches_plan():
    with open("benches/resp_tones.inc") as handle:
        assert handle.read() == "\n".join(tones.deck_lines()) + "\n"


def test_step_printed_to_six_digits():
    def response(offset):
        return flat_top(offset, 8e6, 8e6, gain_db=2.0)
    record, plan = resp_record(FLO, 1e7 / 3, response)
    plan["step"] = 3.33333e6
    plan["twin"] = 1.5e-7
    figures = resp.analyse(record, plan)
    assert figures["gain_db"] == pytest.approx(2.0, abs=0.2)
    assert figures["bw_mhz"] == pytest.approx(2 * math.sqrt(2) * 8, abs=0.6)


def test_step_that_misses_the_blocker_fails():
    def response(offset):
        return flat_top(offset, 8e6, 8e6)
    record, plan = resp_record(FLO, STEP, response)
    plan["step"] = 2.5e6
    with pytest.raises(MeasureError, match="does not divide|odd multiple"):
        resp.analyse(record, plan)


def test_gain_read_at_flo_of_shifted_passband():
    def response(offset):
        return flat_top(offset + 6e6, 7e6, 9e6, gain_db=1.0)
    figures = resp.analyse(*resp_record(FLO, 1e7 / 3, response))
    assert figures["gain_db"] == pytest.approx(known(response, 0), abs=0.2)
    assert figures["centre_mhz"] == pytest.approx(-6.0, abs=0.3)


def test_tstart_rounded_past_record_end():
    flo = 6.8e8
    settle = 5e-9 + 100e-9 + 4 / (6.2832 * (2e6 + 0.0075 * flo))
    def response(offset):
        return flat_top(offset + 5e6, 8e6, 8e6, gain_db=2.0)
    record, plan = resp_record(flo, 1e7 / 3, response, settle=settle)
    plan["tstart"] = float(f"{settle:.5e}")
    plan["step"] = float(f"{1e7 / 3:.5e}")
    assert plan["tstart"] + 1 / (1e7 / 3) > record["time"][-1]
    figures = resp.analyse(record, plan)
    assert figures["gain_db"] == pytest.approx(known(response, 0), abs=0.2)


def test_read_back_products():
    def response(offset):
        return flat_top(offset, 8e6, 8e6, gain_db=2.0)
    record, plan = resp_record(FLO, STEP, response, products=[(2, 0.1), (3, 0.2)])
    figures = resp.analyse(record, plan)
    assert figures["hd2_dbc"] == pytest.approx(-20.0, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(0.2), abs=0.1)
    clean = resp.analyse(*resp_record(FLO, STEP, response))
    assert clean["hd2_dbc"] < -60 and clean["hd3_dbc"] < -60
    assert clean["gain_db"] == pytest.approx(figures["gain_db"], abs=0.01)


def test_window_of_no_whole_half_periods_fails():
    def response(offset):
        return flat_top(offset, 8e6, 8e6)
    record, plan = resp_record(FLO, STEP, response, twin=1 / STEP)
    plan["twin"] = 1 / (3 * STEP)
    with pytest.raises(MeasureError, match="half periods"):
        resp.analyse(record, plan)


def test_half_and_whole_windows_agree():
    def response(offset):
        return flat_top(offset + 4e6, 8e6, 9e6, gain_db=1.5, tilt=0.2)
    half = resp.analyse(*resp_record(FLO, STEP, response, centre_bin=3e-3))
    whole = resp.analyse(*resp_record(FLO, STEP, response, centre_bin=3e-3, twin=1 / STEP))
    for name in ("gain_db", "bw_mhz", "rej_lo_db", "rej_hi_db", "ripple_db"):
        assert half[name] == pytest.approx(whole[name], abs=0.01)
