# ==============================================================================
# test_hbt_nodes.py  --  HBT collector-emitter check generator
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/hbt_tree"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("hbt_nodes", ROOT / "benches/hbt_nodes.py")
hbt_nodes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hbt_nodes)
import lv_nodes  # noqa: E402


def largest_vce(tmp_path, devices, sources):
    saves, check = hbt_nodes.fragments(devices)
    deck = "\n".join(["hbt check known answer", *sources, saves, ".control", "tran 10n 2u", check, ".endc", ".end"])
    (tmp_path / "deck.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60).stdout
    return float(out.split("hbt_vce_max_v = ")[1].split()[0])


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def test_flattens_hbts_only():
    devices = dict(lv_nodes.top_devices(CASE, "kw_top", "xdut", hbt_nodes.HBT_DEVICES))
    assert set(devices) == {"xdut.xleaf.xq1", "xdut.xleaf.xq2", "xdut.xleaf.xq3", "xdut.xleaf.xqd", "xdut.xunit"}
    assert devices["xdut.xleaf.xq2"][:3] == ["xdut.xleaf.inner", "in", "0"]
    assert devices["xdut.xunit"][:3] == ["xdut.tie", "in", "xdut.tie"]


def test_pairs_are_collector_and_emitter():
    devices = lv_nodes.top_devices(CASE, "kw_top", "xdut", hbt_nodes.HBT_DEVICES)
    assert hbt_nodes.collector_emitter_pairs(devices) == [
        ("0", "0"), ("out", "0"), ("xdut.tie", "xdut.tie"), ("xdut.xleaf.inner", "0")]


def test_tree_without_hbt_fails(tmp_path):
    (tmp_path / "cells.spice").write_text((ROOT / "tests/cases/lv_tree/cells.spice").read_text())
    with pytest.raises(SystemExit):
        lv_nodes.top_devices(tmp_path, "kw_top", "xdut", hbt_nodes.HBT_DEVICES)


# ------------------------------------------------------------------------------
# Check fragment
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_largest_collector_emitter_voltage_is_found(tmp_path, order):
    devices = [("xa", ["c1", "b", "e1", "0"]), ("xb", ["c2", "b", "0", "0"]), ("xt", ["t", "b", "t", "0"])]
    sources = ["v1 c1 0 pwl(0 0 1u 1.25 2u 0.1)", "v2 e1 0 0.2", "v3 c2 0 0.9", "vb b 0 0.7", "vt t 0 3"]
    # Known answer: c1 - e1 at the ramp peak, 1.25 - 0.2 V, above c2 at 0.9 V.
    assert largest_vce(tmp_path, devices[::order], sources) == pytest.approx(1.05, abs=0.01)


def test_sign_is_collector_minus_emitter(tmp_path):
    devices = [("xa", ["c", "b", "e", "0"])]
    sources = ["vc c 0 0.3", "ve e 0 1.2", "vb b 0 0.7"]
    assert largest_vce(tmp_path, devices, sources) == pytest.approx(-0.9, abs=0.01)


def test_tied_collector_is_zero_and_not_saved():
    saves, check = hbt_nodes.fragments([("xt", ["t", "b", "t", "0"]), ("xa", ["c", "b", "0", "0"])])
    assert "v(t)" not in saves + check
    assert "let hbt_vce_max_v = 0" in check
    assert "vecmax(v(c) - 0)" in check


@pytest.mark.parametrize("devices", [[], [("xa", ["c", "b"])]])
def test_missing_terminals_fail(devices):
    with pytest.raises(SystemExit):
        hbt_nodes.fragments(devices)
