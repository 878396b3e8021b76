# ==============================================================================
# test_comparator_hot_trip_bench.py  --  checks and figure of the hot-trip bench
# ==============================================================================

import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("comparator_hot_trip", ROOT / "benches/comparator_hot_trip.py")
hot_trip = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hot_trip)
BenchError = hot_trip.BenchError


# ------------------------------------------------------------------------------
# Worse direction
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cold_to_hot, hot_to_cold, expected", [(1.9, -0.4, 1.9), (0.4, -2.7, 2.7), (-3.1, 0.2, 3.1)])
def test_worse_direction_is_taken_in_either_order(cold_to_hot, hot_to_cold, expected):
    assert hot_trip.worst({"cold_to_hot": cold_to_hot, "hot_to_cold": hot_to_cold}) == expected
    assert hot_trip.worst({"hot_to_cold": hot_to_cold, "cold_to_hot": cold_to_hot}) == expected


@pytest.mark.parametrize("residuals", [{}, {"cold_to_hot": 0.5}, {"cold_to_hot": 0.5, "hot_to_cold": 0.6, "hot": 9.0}])
def test_missing_or_extra_direction_fails(residuals):
    with pytest.raises(BenchError):
        hot_trip.worst(residuals)


# ------------------------------------------------------------------------------
# Temperature inside the run
# ------------------------------------------------------------------------------
def ptat_units(scale=1.0):
    return {temp: 0.5e-6 * (temp + 273.15) / 300.15 * scale for temp in (-40, 30, 90, 125)}


def test_ptat_unit_at_each_temperature_passes():
    hot_trip.check_temperatures(ptat_units(1.2))


def test_temperature_that_did_not_change_fails():
    units = ptat_units()
    units[90] = units[-40]
    with pytest.raises(BenchError):
        hot_trip.check_temperatures(units)


def test_missing_temperature_fails():
    units = ptat_units()
    del units[30]
    with pytest.raises(BenchError):
        hot_trip.check_temperatures(units)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_each_direction_searches_cold_or_hot_and_trips_at_the_other_end():
    text = hot_trip.deck("/run/header.spice", "/run/cells.spice", 27)
    cold, hot = text.split("* hot_to_cold")
    assert "dc temp 27 -40 " in cold and "option temp = 90" in cold and "alterparam vth = 0.4911" in cold
    assert "dc temp 27 125 " in hot and "option temp = 30" in hot and "alterparam vth = 0.5872" in hot
    assert "wrdata sweep_cold_to_hot.txt" in cold and "wrdata sweep_hot_to_cold.txt" in hot


def test_deck_checks_the_bias_after_every_analysis():
    text = hot_trip.deck("/run/header.spice", "/run/cells.spice", 27)
    assert len(re.findall(r"(?m)^\s*(op|dc)\b", text)) == text.count('echo "bias ') == 8
    names = ("cold_to_hot", "hot_to_cold")
    assert set(hot_trip.bias_labels()) == ({f"{name}_sar{weight}" for name in names for weight in (16, 8, 4, 2, 1)}
                                           | {f"{name}_generator_{end}" for name in names for end in ("cal", "trip")}
                                           | set(names))


def test_generator_reaches_both_temperatures_of_a_direction_from_the_corner():
    text = hot_trip.deck("/run/header.spice", "/run/cells.spice", 27)
    cold, hot = text.split("* hot_to_cold")
    assert cold.index("dc temp 27 -40 ") < cold.index("foreach") < cold.index("dc temp 27 90 ") < cold.index("dc vvin")
    assert hot.index("dc temp 27 125 ") < hot.index("foreach") < hot.index("dc temp 27 30 ") < hot.index("dc vvin")
    assert text.count("alterparam hold = 0") == text.count("alterparam hold = 1") == 4
