# ==============================================================================
# test_vbe_spread.py  --  spread totals of the replica table
# ==============================================================================

import importlib.util
import itertools
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/vbe_spread"
SCRIPT = ROOT / "benches/vbe_spread.py"

spec = importlib.util.spec_from_file_location("vbe_spread", SCRIPT)
vbe_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vbe_spread)

# Sample sigma of 20 values alternating +d and -d is d * sqrt(20/19).
K = math.sqrt(20 / 19)


def known():
    return vbe_spread.read_table(CASES / "known.txt")


def alternating(mean, deviation):
    return [mean + deviation * (1 if k % 2 == 0 else -1) for k in range(20)]


def write(table, path):
    names = list(table)
    lines = ["Index   " + "  ".join(names)]
    lines += [f"{k}\t" + "\t".join(f"{table[name][k]:.12e}" for name in names) for k in range(20)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_totals_and_ratio():
    values = vbe_spread.figures(known())
    total_off = 0.563 - 0.549 + 6 * 0.8e-3 * K
    total_on = 0.5353 - 0.5285 + 6 * 1.0e-3 * K
    assert values["total_off_mv"] == pytest.approx(total_off * 1e3, rel=1e-9)
    assert values["total_on_mv"] == pytest.approx(total_on * 1e3, rel=1e-9)
    assert values["spread_ratio"] == pytest.approx(total_on / total_off, rel=1e-9)
    assert values["spread_ratio"] == pytest.approx(0.68460, abs=1e-4)


def test_doubled_uncompensated_spread_shows():
    table = known()
    for hbt, mean in (("typ", 0.555), ("bcs", 0.549), ("wcs", 0.563)):
        table[f"vbe_{hbt}_off"] = alternating(2 * mean - 0.555, 1.6e-3)
    total_off = 2 * (0.563 - 0.549) + 6 * 1.6e-3 * K
    total_on = 0.5353 - 0.5285 + 6 * 1.0e-3 * K
    assert vbe_spread.figures(table)["spread_ratio"] == pytest.approx(total_on / total_off, rel=1e-9)
    assert vbe_spread.figures(table)["spread_ratio"] == pytest.approx(0.68460 / 2, abs=2e-4)


def test_swapped_states_invert_the_ratio():
    table = known()
    for hbt in vbe_spread.HBT_SETS:
        table[f"vbe_{hbt}_off"], table[f"vbe_{hbt}_on"] = table[f"vbe_{hbt}_on"], table[f"vbe_{hbt}_off"]
    assert vbe_spread.figures(table)["spread_ratio"] == pytest.approx(1 / 0.68460, abs=3e-4)


def test_sigma_widens_not_narrows():
    # mean - 3 sigma taken as the high end would shrink the total below the range of means
    table = known()
    assert vbe_spread.total(table, "off") > 0.563 - 0.549 + 5.9 * 0.8e-3


# ------------------------------------------------------------------------------
# Worst high and low, in every order of the sets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", list(itertools.permutations(vbe_spread.HBT_SETS)))
def test_worst_high_and_low_in_every_order(order):
    # The widest set gives the high end without having the highest mean.
    cases = [(0.560, 2.0e-3), (0.549, 0.5e-3), (0.563, 0.5e-3)]
    table = known()
    for hbt, (mean, deviation) in zip(order, cases):
        table[f"vbe_{hbt}_off"] = alternating(mean, deviation)
    high = 0.560 + 3 * 2.0e-3 * K
    low = 0.549 - 3 * 0.5e-3 * K
    assert vbe_spread.total(table, "off") == pytest.approx(high - low, rel=1e-9)


# ------------------------------------------------------------------------------
# Dead replicas and short runs void the figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("state", vbe_spread.STATES)
@pytest.mark.parametrize("hbt", vbe_spread.HBT_SETS)
def test_dead_replica_voids_the_run(hbt, state):
    table = known()
    table[f"iq0_{hbt}_{state}"][6] = 2e-9
    with pytest.raises(vbe_spread.SpreadError, match="replica 7"):
        vbe_spread.figures(table)


@pytest.mark.parametrize("factor, void", [(1.25, True), (0.75, True), (1.15, False), (0.85, False)])
def test_twenty_percent_rule_both_ways(factor, void):
    table = known()
    median = 5.0e-7
    table["iq0_typ_off"] = [median] * 20
    table["iq0_typ_off"][3] = median * factor
    if void:
        with pytest.raises(vbe_spread.SpreadError, match="replica 4"):
            vbe_spread.figures(table)
    else:
        vbe_spread.figures(table)


def test_transient_stopped_short_fails():
    table = known()
    table["end_bcs"] = [30.24e-6] * 20
    with pytest.raises(vbe_spread.SpreadError, match="bcs"):
        vbe_spread.figures(table)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(vbe_spread.SpreadError, match="missing"):
        vbe_spread.read_table(tmp_path / "vbe_spread.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "vbe_spread.txt").write_text("")
    with pytest.raises(vbe_spread.SpreadError, match="no table"):
        vbe_spread.read_table(tmp_path / "vbe_spread.txt")


def test_garbled_value_fails(tmp_path):
    text = (CASES / "known.txt").read_text().replace("5.558000000000e-01", "5.558O00000000e-01", 1)
    (tmp_path / "vbe_spread.txt").write_text(text)
    with pytest.raises(vbe_spread.SpreadError, match="row"):
        vbe_spread.read_table(tmp_path / "vbe_spread.txt")


def test_not_finite_value_fails(tmp_path):
    table = known()
    table["vbe_wcs_on"][2] = float("nan")
    with pytest.raises(vbe_spread.SpreadError, match="not finite"):
        vbe_spread.read_table(write(table, tmp_path / "vbe_spread.txt"))


def test_missing_column_fails(tmp_path):
    table = known()
    del table["vbe_bcs_on"]
    with pytest.raises(vbe_spread.SpreadError, match="vbe_bcs_on"):
        vbe_spread.read_table(write(table, tmp_path / "vbe_spread.txt"))


def test_missing_replica_fails(tmp_path):
    lines = (CASES / "known.txt").read_text().splitlines()
    (tmp_path / "vbe_spread.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(vbe_spread.SpreadError, match="19 replicas"):
        vbe_spread.read_table(tmp_path / "vbe_spread.txt")


def test_short_row_fails(tmp_path):
    lines = (CASES / "known.txt").read_text().splitlines()
    lines[-1] = lines[-1].rsplit("\t", 2)[0]
    (tmp_path / "vbe_spread.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(vbe_spread.SpreadError, match="values"):
        vbe_spread.read_table(tmp_path / "vbe_spread.txt")


# ------------------------------------------------------------------------------
# As signoff runs it
# ------------------------------------------------------------------------------

def run(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_script_prints_the_figure(tmp_path):
    (tmp_path / "vbe_spread.txt").write_text((CASES / "known.txt").read_text())
    result = run(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["spread_ratio"]) == pytest.approx(0.68460, abs=1e-4)


def test_script_fails_on_a_dead_replica(tmp_path):
    table = known()
    table["iq0_wcs_off"][19] = 0.0
    write(table, tmp_path / "vbe_spread.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "spread_ratio" not in result.stdout


def test_script_fails_without_its_input(tmp_path):
    assert run(tmp_path).returncode != 0
    assert run(None).returncode != 0


def test_bench_output_reads():
    # a replica table written by the deck at fast_hot, sample 1
    values = vbe_spread.figures(vbe_spread.read_table(CASES / "fast_hot_sample_1.txt"))
    assert 0.3 < values["spread_ratio"] < 0.8
    assert 1 < values["iq0_sigma_pct"] < 5
