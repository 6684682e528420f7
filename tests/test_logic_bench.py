# ==============================================================================
# test_logic_bench.py      figure parsing and one real run of the logic benches
# ==============================================================================

import shutil

import pytest

from scripts import logic_bench

NAMES = ("failures", "cases")

PASSING = """\
seed 20240611, 180868 checks, 86807 rising edges, 492 racing releases, 1000 power-down pulses
failures = 0
cases = 2000
verif/npf_seq_tb.sv:490: $finish called at 685292193 (1ps)
"""

FAILING = """\
MISMATCH case 3 at 154053 ps after en_req rise: en pre lo_en ready = 1010, expected 1100 (mode settle, n_settle 1, n_ready 0)
failures = 17
cases = 40
"""


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_passing_transcript_reads_back():
    assert logic_bench.read_figures(PASSING, NAMES) == {"failures": 0, "cases": 2000}


def test_failures_read_back():
    assert logic_bench.read_figures(FAILING, NAMES) == {"failures": 17, "cases": 40}


def test_missing_line_fails():
    transcript = PASSING.replace("cases = 2000\n", "")
    with pytest.raises(logic_bench.BenchError, match="no line for cases"):
        logic_bench.read_figures(transcript, NAMES)


@pytest.mark.parametrize("value", ["x", "0.5", "-1", "", "12 cases"])
def test_garbled_number_fails(value):
    transcript = PASSING.replace("failures = 0", f"failures = {value}")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figures(transcript, NAMES)


def test_repeated_line_fails():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.read_figures(PASSING + "failures = 0\n", NAMES)


def test_zero_cases_fails():
    with pytest.raises(logic_bench.BenchError, match="nothing was checked"):
        logic_bench.read_figures(PASSING.replace("cases = 2000", "cases = 0"), NAMES)


# ------------------------------------------------------------------------------
# Real benches
# ------------------------------------------------------------------------------

def test_real_benches_pass(tmp_path, monkeypatch, capsys):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the logic benches cannot run")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main([]) == 0

    printed = capsys.readouterr().out
    figures = logic_bench.read_figures(printed, ("failures", "cases", "reset_unknowns", "reset_checks"))
    assert figures["failures"] == 0
    assert figures["reset_unknowns"] == 0
    assert figures["cases"] > 0
    assert figures["reset_checks"] > 0
    assert (tmp_path / "npf_seq_tb.log").is_file()
