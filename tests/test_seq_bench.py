# ============================================================================
# test_seq_bench.py  sequencer bench log parsing and figures
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("seq_run", ROOT / "bench" / "seq" / "run.py")
seq_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_run)


def test_case_log_counts_failures_by_check():
    failures, checks = seq_run.case_failures(CASES / "seq_case_known.log", "reset_SCHMITT")
    assert failures == 3
    assert checks == {"wait": 2, "bbm": 1}


def test_reset_log_counts_unknown_outputs():
    assert seq_run.unknown_outputs(CASES / "seq_reset_known.log") == 3


def test_a_log_of_another_case_fails():
    with pytest.raises(seq_run.BenchError):
        seq_run.case_failures(CASES / "seq_case_known.log", "reset_CUT")


def test_a_log_without_its_summary_fails():
    with pytest.raises(seq_run.BenchError, match="no summary"):
        seq_run.case_failures(CASES / "seq_case_truncated.log", "CUT_hold")


def test_an_unparsed_line_fails():
    with pytest.raises(seq_run.BenchError, match="unparsed"):
        seq_run.case_failures(CASES / "seq_case_garbled.log", "CUT_hold")
    with pytest.raises(seq_run.BenchError, match="unparsed"):
        seq_run.unknown_outputs(CASES / "seq_case_known.log")


def test_a_summary_that_disagrees_with_the_listed_failures_fails():
    with pytest.raises(seq_run.BenchError, match="lists 2"):
        seq_run.case_failures(CASES / "seq_case_miscount.log", "CUT_hold")


def test_a_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(seq_run.BenchError, match="no log"):
        seq_run.case_failures(tmp_path / "none.log", "CUT_hold")
    (tmp_path / "empty.log").write_text("\n")
    with pytest.raises(seq_run.BenchError, match="empty"):
        seq_run.unknown_outputs(tmp_path / "empty.log")


def test_every_state_gets_a_pulse_a_hold_and_a_reset():
    for state in seq_run.STATES:
        assert f"{state}_pulse" in seq_run.CASES
        assert f"{state}_hold" in seq_run.CASES
        if state != "RESET":
            assert f"reset_{state}" in seq_run.CASES
            assert f"domain_reset_{state}" in seq_run.CASES


def test_the_always_on_cases_are_listed_once():
    for name in ("power_up_ack_low", "power_up_ack_high", "wake_waits", "wake_withdrawn", "random_domain"):
        assert name in seq_run.CASES
    assert len(seq_run.CASES) == len(set(seq_run.CASES))


def test_a_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert seq_run.main() != 0
    assert "=" not in capsys.readouterr().out


def test_a_compile_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(seq_run, "SEQUENCER", str(CASES / "seq_broken.sv"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert seq_run.main() != 0
    assert "=" not in capsys.readouterr().out
