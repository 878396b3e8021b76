# ==============================================================================
# test_lv_nodes.py  --  lv terminal check generator
# ==============================================================================

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/lv_tree"

spec = importlib.util.spec_from_file_location("lv_nodes", ROOT / "benches/lv_nodes.py")
lv_nodes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lv_nodes)


def test_flattens_ports_and_inner_nets():
    devices = dict(lv_nodes.top_devices(CASE, "kw_top", "xdut"))
    assert set(devices) == {"xdut.xleaf.xm1", "xdut.xleaf.xm2"}
    assert devices["xdut.xleaf.xm1"] == ["out", "in", "0", "0"]
    assert devices["xdut.xleaf.xm2"] == ["out", "in", "xdut.xleaf.inner", "vdda"]


def test_missing_top_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(SystemExit):
        lv_nodes.top_devices(tmp_path, "kw_top", "xdut")


def test_port_count_mismatch_fails(tmp_path):
    text = (CASE / "cells.spice").read_text().replace("Xleaf out in vdda vss leaf", "Xleaf out in vdda leaf")
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(SystemExit):
        lv_nodes.top_devices(tmp_path, "kw_top", "xdut")


def test_largest_pair_is_found(tmp_path):
    devices = [("xa", ["n1", "n2", "0", "0"]), ("xb", ["n3", "n2", "n1", "n4"])]
    saves, check = lv_nodes.fragments(devices)
    # Known answer: the largest pair is n3 - n2 at the ramp peak, 1.25 + 0.2 V.
    deck = "\n".join([
        "lv check known answer",
        "v1 n1 0 0.3", "v2 n2 0 -0.2", "v3 n3 0 pwl(0 0 1u 1.25 2u 0.1)", "v4 n4 0 0.9",
        saves, ".control", "tran 10n 2u", check, ".endc", ".end",
    ])
    (tmp_path / "deck.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60).stdout
    value = float(out.split("lv_max_v = ")[1].split()[0])
    assert value == pytest.approx(1.45, abs=0.01)


def test_ground_terminal_is_a_constant():
    _, check = lv_nodes.fragments([("xa", ["n1", "0", "0", "0"])])
    assert "v(0)" not in check
    assert "abs(0 - v(n1))" in check or "abs(v(n1) - 0)" in check
