# ==============================================================================
# test_bias_sigma.py  --  PTAT gate of the bias current bench
# ==============================================================================

import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FRAGMENT = ROOT / "benches/bias_sigma_end.inc"
K_OVER_Q = 1.380649e-23 / 1.602176634e-19


def loop_voltage(temp):
    nf = 1.018 * (1 + 1.5e-4 * (temp - 27))
    return nf * K_OVER_Q * (temp + 273.15) * math.log(24)


def run(tmp_path, temp, vr, current, dcok="vdcref dcref 0 1\nrdcref dcref dcok 1g\ncdcref dcok 0 1n", body=None):
    # stand-in for kw_ptat's leaf: R's voltage and Qb's Vbe as sources
    body = body or f"vdrop ibb nqb {vr}\nvbase nqb 0 0.7"
    deck = "\n".join([
        "bias current gate known answer",
        f".temp {temp}",
        ".subckt stand_leaf ibb",
        body,
        ".ends",
        ".subckt stand_in ibb",
        "xleaf ibb stand_leaf",
        ".ends",
        f"iin 0 ib {current}",
        "vsense ib ibb 0",
        "xbias ibb stand_in",
        "btemp tcel 0 v=temper",
        dcok,
        ".control",
        "op",
        f".include {FRAGMENT}",
        ".endc",
        ".end",
    ])
    (tmp_path / "deck.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return out.stdout + out.stderr


def figure(text, name):
    for line in text.splitlines():
        if line.strip().startswith(f"{name} = "):
            return float(line.split("=")[1])
    return None


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_loop_on_its_ptat_point_prints_its_current(tmp_path, temp):
    text = run(tmp_path, temp, loop_voltage(temp), 0.5e-6)
    assert figure(text, "ptat_ratio") == pytest.approx(1.0, abs=1e-4)
    assert figure(text, "i_ua") == pytest.approx(0.5, rel=1e-6)


def test_mismatch_offset_still_counts(tmp_path):
    text = run(tmp_path, 27, 1.05 * loop_voltage(27), 0.61e-6)
    assert figure(text, "ptat_ratio") == pytest.approx(1.05, abs=1e-4)
    assert figure(text, "i_ua") == pytest.approx(0.61, rel=1e-6)


def test_ln8_loop_is_off_its_point(tmp_path):
    # the first cut's ln 8 loop reads 0.65 of ln 24
    text = run(tmp_path, 27, loop_voltage(27) * math.log(8) / math.log(24), 0.5e-6)
    assert figure(text, "ptat_ratio") == pytest.approx(math.log(8) / math.log(24), abs=1e-4)
    assert figure(text, "i_ua") is None


# ------------------------------------------------------------------------------
# Dead, stuck or fallback loops give no current
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0, 0.0])
def test_loop_far_from_its_point_gives_no_current(tmp_path, scale):
    text = run(tmp_path, 27, scale * loop_voltage(27), 0.5e-6)
    assert figure(text, "ptat_ratio") is not None
    assert figure(text, "i_ua") is None


def test_transient_fallback_gives_no_current(tmp_path):
    text = run(tmp_path, 27, loop_voltage(27), 0.5e-6, dcok="vdcok dcok 0 0.05")
    assert figure(text, "i_ua") is None


def test_missing_node_fails(tmp_path):
    text = run(tmp_path, 27, loop_voltage(27), 0.5e-6, body="rdrop ibb 0 1meg")
    assert figure(text, "i_ua") is None
    assert "xbias.xleaf.nqb" in text
