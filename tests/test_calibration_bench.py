# ==============================================================================
# test_calibration_bench.py  --  parsing and checks of the calibration bench
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("calibration", ROOT / "benches/calibration.py")
calibration = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibration)

GOOD = {"level_margin": 0.45, "steer_margin": 0.99, "hysteresis_error": 0.0, "injection_error": 0.0}


def test_values_read_each_name_once():
    text = "code1 = 5.000000e+00\nresidual1_mv = 9.300000e-02\n"
    assert calibration.values(text, ("code1", "residual1_mv")) == {"code1": 5.0, "residual1_mv": 0.093}


def test_negative_code_keeps_its_sign():
    assert calibration.values("code2 = -1.100000e+01\n", ("code2",))["code2"] == -11.0


def test_a_measure_and_a_print_of_one_value_agree():
    text = "vdda_cal            =  1.799898e+00\ntran1.vdda_cal = 1.7998980000e+00\n"
    assert calibration.values(text, ("vdda_cal",)) == {"vdda_cal": 1.799898}


@pytest.mark.parametrize("text", ["", "code1 = 1\ncode1 = 2\n", "code1 = nan-ish\n"])
def test_missing_twice_or_garbled_value_fails(text):
    with pytest.raises(calibration.BenchError):
        calibration.values(text, ("code1",))


@pytest.mark.parametrize("name, value", [("level_margin", 0.2), ("steer_margin", 0.5),
                                         ("hysteresis_error", 1.0), ("injection_error", 1e-3)])
def test_each_failed_check_stops_the_bench(name, value):
    with pytest.raises(calibration.BenchError):
        calibration.checked(GOOD | {name: value})


def test_good_search_passes_its_checks():
    assert calibration.checked(dict(GOOD)) == GOOD


def test_handed_on_values_become_control_lines():
    search = {name: float(index) - 3 for index, name in enumerate(calibration.HANDED_ON)}
    lines = calibration.handed_on(search).split("\n")
    assert "let dac_code1 = -1.0" in lines
    assert "let vdda_cal = 1.0" in lines


@pytest.mark.parametrize("log", ["doAnalyses: TRAN:  Timestep too small; time = 1e-6",
                                 "calibration: check failed, injection 1",
                                 "Error: no such vector x"])
def test_failure_lines_are_found(log):
    assert calibration.FAILURE.search("noise\n" + log + "\nmore")


def test_plot_prefix_is_accepted():
    assert calibration.values("tran1.code1 = 5.0e+00\nconst.offset1 = 6.0e-03\n", ("code1", "offset1")) == {"code1": 5.0, "offset1": 0.006}


def test_a_longer_name_is_not_taken_for_a_shorter_one():
    with pytest.raises(calibration.BenchError):
        calibration.values("dac_code1 = 5\n", ("code1",))


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

PARTS = ROOT / "tests/cases/deck_parts"


def test_placeholder_filled_before_includes_are_read():
    text = calibration.body(PARTS / "trip.sp", {".include calibration_values.inc": "let code1 = 3\n"})
    assert "let code1 = 3" in text
    assert "Vdda vdda 0 1.8" in text
    assert "kw_top" not in text
    assert "title line" not in text


def test_unfilled_placeholder_is_a_missing_include():
    with pytest.raises(calibration.BenchError, match="calibration_values.inc"):
        calibration.body(PARTS / "trip.sp")


def test_missing_own_include_fails():
    with pytest.raises(calibration.BenchError, match="absent.inc"):
        calibration.body(PARTS / "lost.sp")


def test_placeholder_absent_from_deck_fails():
    with pytest.raises(calibration.BenchError, match="no place"):
        calibration.body(PARTS / "lost.sp", {".include calibration_values.inc": "let code1 = 3\n"})


# ------------------------------------------------------------------------------
# Probes found by their nets
# ------------------------------------------------------------------------------

EXTRACTED = (PARTS / "extracted_cells.spice").read_text()


def test_every_input_piece_on_the_threshold_side_gets_the_offset():
    lines = calibration.injection(EXTRACTED, "xdut.xrange{}").split("\n")
    assert "alter @n.xdut.xrange1.xcomparator.x1.nsg13_lv_pmos[delvto] = $&offset1" in lines
    assert "alter @n.xdut.xrange2.xcomparator.x2.nsg13_lv_pmos[delvto] = $&offset2" in lines
    assert len([line for line in lines if line.startswith("alter")]) == 4
    assert lines[-1].count("abs(") == 4


def test_a_piece_with_source_and_drain_swapped_is_found():
    swapped = EXTRACTED.replace("X2 trim_up vth itail itail", "X2 itail vth trim_up itail")
    assert calibration.offset_devices(swapped) == ["x1", "x2"]
    swapped = EXTRACTED.replace("X9 trim_up t4 a_5_7# vdda", "X9 a_5_7# t4 trim_up vdda")
    assert calibration.steering_devices(swapped)["u4"] == ["x9"]


def test_switch_pieces_are_summed_by_side_and_bit():
    groups = calibration.steering_devices(EXTRACTED)
    assert groups["u1"] == ["x2", "x3"]
    assert groups["d0"] == ["x1"]
    assert "x11" not in sum(groups.values(), [])
    saves, currents = calibration.steering_probes(EXTRACTED)
    assert "let i1_u1 = i1_u1_0 + i1_u1_1" in currents.split("\n")
    assert "save @n.xdut.xrange2.xtrim.x10.nsg13_hv_pmos[ids]" in saves.split("\n")


def test_a_missing_switch_or_block_fails():
    with pytest.raises(calibration.BenchError, match="u4"):
        calibration.steering_devices(EXTRACTED.replace("X9 trim_up t4", "X9 trim_up vdda"))
    with pytest.raises(calibration.BenchError, match="kw_comparator"):
        calibration.offset_devices(EXTRACTED.replace("kw_comparator", "kw_other"))
