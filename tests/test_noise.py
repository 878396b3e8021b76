# ==============================================================================
# test_noise.py  --  jitter and temperature noise from the noise logs
# ==============================================================================

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "characterization/noise.py"

spec = importlib.util.spec_from_file_location("noise", SCRIPT)
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

SOLVER = "Using SPARSE 1.3 as Direct Linear Solver\n"
CORE = {"vbe_noise_uv": 100, "vbe1_noise_uv": 40, "vbe2_noise_uv": 45, "dvbe_noise_uv": 20,
        "vbe1_slope_mv_k": -2.0}
COMPARATOR = {"comparator_noise_uv": 30}
RESISTOR = {"rppd_noise_ratio": 1, "rsil_noise_ratio": 1.01, "rhigh_noise_ratio": 0.99}


def log(figures):
    return SOLVER + "".join(f"{name} = {value:.6e}\n" for name, value in figures.items())


def write_runs(folder, core=CORE, comparator=COMPARATOR, resistor=RESISTOR, skip=()):
    for corner in noise.CORNERS:
        for part, bench, figures in (("core", "noise_core", core), ("blocks", "noise_comparator", comparator),
                                     ("blocks", "noise_resistor", resistor)):
            if (corner, bench) in skip:
                continue
            path = folder / corner / part / "spec" / bench / corner / "run.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(figures if isinstance(figures, str) else log(figures))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_known_answer_at_27_c():
    figures = {**CORE, **COMPARATOR, **RESISTOR}
    result = noise.estimate(figures, 27)
    # 30 and 40 uV add to 50 uV; 50 uV over 2 mV/K is 25 mK
    assert result["jitter_uv"] == pytest.approx(50)
    assert result["jitter_mk"] == pytest.approx(25)
    # 0.27 C/mV of 0.1 mV and 5.5 C/mV of 0.02 mV
    assert result["temperature_mk"] == pytest.approx(math.hypot(27, 110))


def test_slope_sign_does_not_matter_and_125_c_uses_its_own_constants():
    figures = {**CORE, **COMPARATOR, **RESISTOR, "vbe1_slope_mv_k": 2.0}
    result = noise.estimate(figures, 125)
    assert result["jitter_mk"] == pytest.approx(25)
    assert result["temperature_mk"] == pytest.approx(math.hypot(36, 80))


def test_script_writes_the_table(tmp_path):
    write_runs(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    table = (tmp_path / "noise.md").read_text()
    assert "| vbe1 output noise | uV rms | 40.0 | 40.0 | 40.0 | estimate from .noise |" in table
    assert "| threshold jitter | mK rms | 25.0 | 25.0 | 25.0 | estimate from .noise |" in table
    assert table.count("estimate from .noise") == len(noise.ROWS)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["missing_log", "missing_figure", "garbled", "twice", "fallback", "klu",
                                  "silent_resistor", "zero_slope"])
def test_bad_input_fails(tmp_path, case):
    core = log(CORE)
    resistor = RESISTOR
    skip = ()
    if case == "missing_log":
        skip = (("fast_hot", "noise_comparator"),)
    elif case == "missing_figure":
        core = core.replace("dvbe_noise_uv", "dvbe_noise")
    elif case == "garbled":
        core = core.replace("vbe1_noise_uv = 4.000000e+01", "vbe1_noise_uv = 4.0O0e+01")
        assert "4.0O0e+01" in core
    elif case == "twice":
        core += "vbe_noise_uv = 1.0\n"
    elif case == "fallback":
        core += "Note: Transient op started\n"
    elif case == "klu":
        core = core.replace(SOLVER, "Using KLU as Direct Linear Solver\n")
    elif case == "silent_resistor":
        resistor = {**RESISTOR, "rhigh_noise_ratio": 0}
    elif case == "zero_slope":
        core = log({**CORE, "vbe1_slope_mv_k": 0})
    write_runs(tmp_path, core=core, resistor=resistor, skip=skip)
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not (tmp_path / "noise.md").exists()
