# ==============================================================================
# test_comparator_bench.py  --  trim search and trip point of the comparator bench
# ==============================================================================

import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("comparator", ROOT / "benches/comparator.py")
comparator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(comparator)


# ------------------------------------------------------------------------------
# Trip point
# ------------------------------------------------------------------------------
def transfer(trip_v, falling=False):
    """A comparator output on a 1.8 V supply with about 75 dB of gain at trip_v."""
    difference = [-0.05 + index * 25e-6 for index in range(4001)]
    sign = -1 if falling else 1
    out = [0.9 + 0.9 * math.tanh(sign * (x - trip_v) / 1e-4) for x in difference]
    return difference, out


@pytest.mark.parametrize("trip_v", [3.2e-3, -3.2e-3, 0.41e-3])
def test_trip_point_of_known_curve(trip_v):
    difference, out = transfer(trip_v)
    assert comparator.find_trip(difference, out, 0.9) == pytest.approx(trip_v, abs=5e-6)


def test_inverted_output_fails():
    difference, out = transfer(1e-3, falling=True)
    with pytest.raises(comparator.BenchError):
        comparator.find_trip(difference, out, 0.9)


def test_trip_outside_sweep_fails():
    difference, out = transfer(0.08)
    with pytest.raises(comparator.BenchError):
        comparator.find_trip(difference, out, 0.9)


def test_chattering_output_fails():
    difference, out = transfer(1e-3)
    out[100] = 1.8
    with pytest.raises(comparator.BenchError):
        comparator.find_trip(difference, out, 0.9)


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------
def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 5.9e-01 -1.0e-02 5.9e-01 0.0e+00 5.9e-01 9.0e-01\n"
                    " 6.0e-01  0.0e+00 6.0e-01 9.0e-01 6.0e-01 9.0e-01\n"
                    " 6.1e-01  1.0e-02 6.1e-01 1.8e+00 6.1e-01 9.0e-01\n")
    difference, out, half = comparator.read_sweep(path)
    assert difference == [-0.01, 0.0, 0.01]
    assert out == [0.0, 0.9, 1.8]
    assert half == 0.9


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(comparator.BenchError):
        comparator.read_sweep(tmp_path / "sweep.txt")


@pytest.mark.parametrize("text", ["", "5.9e-01 -1.0e-02 5.9e-01\n" * 5, "5.9e-01 nan? 1 2 3 4\n" * 5])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(comparator.BenchError):
        comparator.read_sweep(path)


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
# A comparator whose trip point is 5.3 mV - 1 mV * code. With both inputs on
# vth the output is high once the code passes 5.3, so the search ends on 5.
KNOWN_SEARCH = """sar 16 0 0
sar 8 8 1
sar 4 4 0
sar 2 6 1
sar 1 5 0
final 5
"""


def test_search_of_known_offset():
    steps, final = comparator.parse_search(KNOWN_SEARCH)
    assert final == 5
    assert comparator.replay_search(steps) == 5


def test_negative_offset_gives_negative_code():
    log = "sar 16 0 1\nsar 8 -8 0\nsar 4 -4 1\nsar 2 -6 1\nsar 1 -7 0\nfinal -7\n"
    steps, final = comparator.parse_search(log)
    assert comparator.replay_search(steps) == final == -7


def test_inverted_decisions_are_caught():
    flipped = re.sub(r" ([01])$", lambda match: " " + str(1 - int(match.group(1))), KNOWN_SEARCH, flags=re.M)
    steps, _ = comparator.parse_search(flipped)
    with pytest.raises(comparator.BenchError):
        comparator.replay_search(steps)


@pytest.mark.parametrize("log", ["", KNOWN_SEARCH.replace("final 5\n", ""), KNOWN_SEARCH.replace("sar 2 6 1\n", ""),
                                 KNOWN_SEARCH.replace("sar 4 4 0", "sar 4 4 x")])
def test_missing_or_garbled_search_fails(log):
    with pytest.raises(comparator.BenchError):
        comparator.parse_search(log)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def bit_levels(code):
    """Evaluate the deck's bit sources for one code, vddd = 1."""
    levels = []
    for bit in range(5):
        line = comparator.bit_source(f"t{bit}", bit)
        expression = line.split("{", 1)[1].rsplit("}", 1)[0].replace("vddd*", "")
        levels.append(eval(expression, {"floor": math.floor, "code": code}))
    return levels


@pytest.mark.parametrize("code", [-16, -9, -1, 0, 1, 6, 15])
def test_bits_are_twos_complement(code):
    levels = bit_levels(code)
    assert set(levels) <= {0, 1}
    assert sum(level << bit for bit, level in enumerate(levels[:4])) - 16 * levels[4] == code


def test_deck_includes_cells_and_parent():
    text = comparator.deck("/run/header.spice", "/run/cells.spice")
    assert ".include /run/header.spice" in text
    assert ".include /run/cells.spice" in text
    assert "kw_range.spice" in text
    assert text.count("kw_level_up") == 6


# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------
def test_error_in_log_fails():
    with pytest.raises(comparator.BenchError):
        comparator.check_log("Circuit: bench\nError: unknown subckt: xbuf decision out_low vddd 0 sg13g2_buf_1\n")


def test_recovered_operating_point_passes():
    comparator.check_log("Warning: singular matrix:  check node xbias.nr2\nWarning: Dynamic gmin stepping failed\n"
                         "Note: Transient op started\nNote: Transient op finished successfully\n" + KNOWN_SEARCH)
