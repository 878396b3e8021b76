# ==============================================================================
# test_logic_bench.py  --  summary lines of the controller testbenches
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/logic"

spec = importlib.util.spec_from_file_location("logic", ROOT / "benches/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def log(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Known counts
# ------------------------------------------------------------------------------
def test_clean_run_reads_zero_failures():
    assert logic.summary(log("clean.log"), "failures", "checks") == (0, 2630)


def test_failed_checks_are_counted():
    assert logic.summary(log("failed.log"), "failures", "checks") == (29, 2630)


def test_reset_unknowns_are_counted():
    assert logic.summary(log("reset.log"), "reset_unknowns", "reset_samples") == (126, 504)


# ------------------------------------------------------------------------------
# Logs that give no figure
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["missing.log", "garbled.log", "negative.log", "repeated.log",
                                  "simulation_error.log", "watchdog.log", "nothing_checked.log"])
def test_bad_log_fails(name):
    with pytest.raises(logic.BenchError):
        logic.summary(log(name), "failures", "checks")


def test_reset_figure_missing_from_the_main_log_fails():
    with pytest.raises(logic.BenchError):
        logic.summary(log("clean.log"), "reset_unknowns", "reset_samples")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def test_failing_command_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run(["false"], tmp_path)


def test_hung_command_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "TIMEOUT_S", 0.2)
    with pytest.raises(logic.BenchError):
        logic.run(["sleep", "5"], tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "vvp" else "/usr/bin/" + tool)
    with pytest.raises(logic.BenchError):
        logic.main()
    assert "=" not in capsys.readouterr().out
