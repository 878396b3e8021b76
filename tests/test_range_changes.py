# ==============================================================================
# test_range_changes.py  --  range-change counter of the threshold ramp
# ==============================================================================

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def count(tmp_path, range1, range0, ready_s):
    deck = "\n".join([
        "range change counter known answer",
        f"v1 range1 0 pwl({range1})",
        f"v0 range0 0 pwl({range0})",
        ".control",
        "tran 10n 10u",
        f"let ready_s = {ready_s}",
        f".include {ROOT / 'benches/range_changes.inc'}",
        ".endc",
        ".end",
    ])
    (tmp_path / "deck.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60).stdout
    if "range_changes = " not in out:
        raise AssertionError(out[-2000:])
    return float(out.split("range_changes = ")[1].split()[0])


def test_counts_each_code_change_after_ready(tmp_path):
    # cold to mid at 4 us, mid to hot at 6 us (both bits move), back to mid at 8 us
    range0 = "0 0 4u 0 4.01u 1.2 6u 1.2 6.01u 0 8u 0 8.01u 1.2"
    range1 = "0 0 6u 0 6.01u 1.2 8u 1.2 8.01u 0"
    assert count(tmp_path, range1, range0, 1e-6) == 3


def test_changes_before_ready_are_not_counted(tmp_path):
    range0 = "0 0 2u 0 2.01u 1.2 3u 1.2 3.01u 0 7u 0 7.01u 1.2"
    assert count(tmp_path, "0 0", range0, 5e-6) == 1


def test_a_steady_code_counts_nothing(tmp_path):
    assert count(tmp_path, "0 0", "0 1.2", 0) == 0


def test_missing_ready_time_fails(tmp_path):
    deck = "\n".join(["no ready", "v0 range0 0 pwl(0 0 0.5u 0 0.51u 1.2)", "v1 range1 0 0", ".control", "tran 10n 1u",
                      f".include {ROOT / 'benches/range_changes.inc'}", ".endc", ".end"])
    (tmp_path / "deck.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    # ngspice warns of the undefined vector, and signoff voids a run with that warning
    assert "vector ready_s is not available" in out.stdout + out.stderr
