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
def sweep_text(rows, cal_levels):
    """wrdata rows (vin, difference, vin, out, vin, half, vin, cal), the rows once for each cal level."""
    lines = []
    for level in cal_levels:
        for difference, out in rows:
            lines.append(f" 6.0e-01 {difference:.3e} 6.0e-01 {out:.3e} 6.0e-01 9.0e-01 6.0e-01 {level:.3e}")
    return "\n".join(lines) + "\n"


ROWS = [(-0.01, 0.0), (0.0, 0.9), (0.01, 1.8)]


def test_sweep_with_cal_open_is_read_whole(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(ROWS, [0.0]))
    difference, out, half = comparator.read_sweep(path)
    assert difference == [-0.01, 0.0, 0.01] and out == [0.0, 0.9, 1.8] and half == 0.9
    assert comparator.find_trip(difference, out, half) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("levels", [(1.2,), (0.5,), (1.2, 0.0), (0.0, 1.2)])
def test_sweep_with_cal_driven_rows_fails(tmp_path, levels):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(ROWS, levels))
    with pytest.raises(comparator.BenchError):
        comparator.read_sweep(path)


def test_sweep_of_two_rows_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(ROWS[:2], [0.0]))
    with pytest.raises(comparator.BenchError):
        comparator.read_sweep(path)


def test_every_trip_sweep_starts_with_cal_open():
    text = comparator.deck("/run/header.spice", "/run/cells.spice", -40)
    sweeps = text.split("* trip points with vin free")[1]
    assert sweeps.count("alterparam cal = 0") == 2
    across = "\n".join(comparator.trip_lines("x", "0", 90, 0.6, set_temp=True))
    assert "alterparam cal = 0" in across and "alterparam cal = 1" not in across


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(comparator.BenchError):
        comparator.read_sweep(tmp_path / "sweep.txt")


@pytest.mark.parametrize("text", ["", "5.9e-01 -1.0e-02 5.9e-01\n" * 6, "5.9e-01 nan? 1 2 3 4 5 6\n" * 6,
                                  " 6.0e-01 -1.0e-02 6.0e-01 0.0e+00 6.0e-01 9.0e-01\n" * 6])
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
sarfinal 5
"""


def test_search_of_known_offset():
    steps, final = comparator.parse_search(KNOWN_SEARCH)
    assert final == 5
    assert comparator.replay_search(steps) == 5


def test_negative_offset_gives_negative_code():
    log = "sar 16 0 1\nsar 8 -8 0\nsar 4 -4 1\nsar 2 -6 1\nsar 1 -7 0\nsarfinal -7\n"
    steps, final = comparator.parse_search(log)
    assert comparator.replay_search(steps) == final == -7


def test_inverted_decisions_are_caught():
    flipped = re.sub(r" ([01])$", lambda match: " " + str(1 - int(match.group(1))), KNOWN_SEARCH, flags=re.M)
    steps, _ = comparator.parse_search(flipped)
    with pytest.raises(comparator.BenchError):
        comparator.replay_search(steps)


def test_search_is_read_by_its_label():
    log = KNOWN_SEARCH.replace("sar", "cold_sar") + KNOWN_SEARCH.replace("sar", "hot_sar").replace("sar 16 0 0", "sar 16 0 1")
    assert comparator.searched_code(log, "cold_sar") == 5
    with pytest.raises(comparator.BenchError):
        comparator.searched_code(log, "hot_sar")


def test_final_code_that_disagrees_with_the_steps_fails():
    with pytest.raises(comparator.BenchError):
        comparator.searched_code(KNOWN_SEARCH.replace("sarfinal 5", "sarfinal 4"))


@pytest.mark.parametrize("log", ["", KNOWN_SEARCH.replace("sarfinal 5\n", ""), KNOWN_SEARCH.replace("sar 2 6 1\n", ""),
                                 KNOWN_SEARCH.replace("sar 4 4 0", "sar 4 4 x")])
def test_missing_or_garbled_search_fails(log):
    with pytest.raises(comparator.BenchError):
        comparator.parse_search(log)


# ------------------------------------------------------------------------------
# Bias current
# ------------------------------------------------------------------------------
LIVE = "bias sar16 27 27.0 5.0087E-07 5.0087E-07\nbias before 27 27.0 5.0087E-07 5.0088E-07\nbias after -40 -40.0 3.9000E-07 3.9001E-07\n"


def test_live_loop_passes_and_gives_the_unit_at_each_temperature():
    units = comparator.check_bias(comparator.parse_bias(LIVE), ["sar16", "before", "after"])
    assert units[27.0] == pytest.approx(5.0087e-7, rel=1e-4)
    assert units[-40.0] == pytest.approx(3.9e-7, rel=1e-4)


def test_expected_unit_is_ptat():
    assert comparator.unit_expected(27) == pytest.approx(0.5e-6)
    assert comparator.unit_expected(125) / comparator.unit_expected(-40) == pytest.approx(398.15 / 233.15)


@pytest.mark.parametrize("line", ["bias after 27 27.0 2.3E-09 2.5E-09",      # dead loop
                                  "bias after 27 27.0 4.7E-07 3.39E-06",     # loop off its point during a sweep
                                  "bias after 27 27.0 1.2E-06 1.2E-06"])     # twice the PTAT current
def test_dead_or_wrong_loop_fails(line):
    log = LIVE.replace("bias after -40 -40.0 3.9000E-07 3.9001E-07", line)
    with pytest.raises(comparator.BenchError):
        comparator.check_bias(comparator.parse_bias(log), ["sar16", "before", "after"])


@pytest.mark.parametrize("line", ["bias before 27 27.0 5.2000E-07 5.2000E-07",    # 4 % off the held pbias
                                  "bias before 27 27.0 5.0087E-07 5.0137E-07"])   # 0.1 % within the sweep
def test_unit_that_moves_between_analyses_fails(line):
    log = LIVE.replace("bias before 27 27.0 5.0087E-07 5.0088E-07", line)
    with pytest.raises(comparator.BenchError):
        comparator.check_bias(comparator.parse_bias(log), ["sar16", "before", "after"])


@pytest.mark.parametrize("log", [LIVE.replace("bias before", "bias after"),      # printed twice
                                 LIVE.replace("bias sar16 27 27.0 5.0087E-07 5.0087E-07\n", ""),
                                 LIVE.replace("5.0087E-07 5.0088E-07", " ")])     # garbled, then missing
def test_missing_or_garbled_bias_fails(log):
    with pytest.raises(comparator.BenchError):
        comparator.check_bias(comparator.parse_bias(log), ["sar16", "before", "after"])


@pytest.mark.parametrize("simulated", ["-30.42858", "-39.9", "40"])
def test_bias_simulated_at_another_temperature_fails(simulated):
    log = LIVE.replace("bias after -40 -40.0 ", f"bias after -40 {simulated} ")
    with pytest.raises(comparator.BenchError):
        comparator.parse_bias(log)


def test_bias_simulated_at_the_cut_step_end_passes():
    log = LIVE.replace("bias after -40 -40.0 ", "bias after -40 -39.999996 ")
    assert comparator.parse_bias(log)["after"][0] == -40.0


def test_fallbacks_are_counted():
    assert comparator.fallbacks("Note: Transient op started\nx\nNote: Transient op started\n") == 2
    assert comparator.fallbacks(LIVE) == 0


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
    text = comparator.deck("/run/header.spice", "/run/cells.spice", 27)
    assert ".include /run/header.spice" in text
    assert ".include /run/cells.spice" in text
    assert "kw_range.spice" in text
    assert text.count("kw_level_up") == 6


def test_deck_checks_the_bias_after_every_analysis():
    text = comparator.deck("/run/header.spice", "/run/cells.spice", 27)
    analyses = len(re.findall(r"(?m)^\s*(op|dc)\b", text))
    assert analyses == 4
    assert text.count("echo \"bias ") == analyses
    assert "option temp" not in text


def test_generator_runs_first_and_every_later_analysis_holds_its_pbias():
    text = comparator.deck("/run/header.spice", "/run/cells.spice", -40)
    netlist, control = text.split(".control")
    live = netlist.split(".if (hold == 0)")[1].split(".else")[0]
    held = netlist.split(".else")[1].split(".endif")[0]
    assert "kw_ptat" in live and ".nodeset v(pbias)" in live and "kw_ptat" not in held
    assert held.split() == ["vhold", "pbias", "0", "{pbias_high*1e-4", "+", "pbias_low*1e-10}"]
    first_analysis = re.search(r"(?m)^\s*(op|dc)\b", control).start()
    assert control.index("alterparam hold = 0") < first_analysis < control.index("alterparam hold = 1")
    assert control.count("alterparam hold = 0") == 1
    assert "$&pbiashigh" in control and "$&pbiaslow" in control


def test_generator_analysis_leaves_out_the_comparator_and_shifters():
    text = comparator.deck("/run/header.spice", "/run/cells.spice", 27)
    netlist = text.split(".control")[0]
    blocks = re.findall(r"(?ms)^\.if \(hold == 0\)\n(.*?)^\.else\n(.*?)^\.endif", netlist)
    live = "".join(block[0] for block in blocks)
    held = "".join(block[1] for block in blocks)
    outside = re.sub(r"(?ms)^\.if \(hold == 0\)\n.*?^\.endif\n", "", netlist)
    def instances(text, cell):
        return re.findall(rf"(?m)^x\S*\s.*\s{cell}$", text)
    for cell in ("kw_range", "kw_level_up", "kw_level_down"):
        assert instances(held, cell) and not instances(live, cell) and not instances(outside, cell)
    assert "vtail   itail 0 0" in live and instances(outside, "kw_mirror")


def test_loop_guess_follows_the_corner_temperature():
    # 0.603 V at 27 C, -1.53 mV/K on ia and ib, -1.80 mV/K on nqb
    assert "v(ia)=0.6030 v(ib)=0.6030 v(xbias.xleaf.nqb)=0.5190" in comparator.loop_nodesets(27)[0]
    assert "v(ia)=0.7055 v(ib)=0.7055 v(xbias.xleaf.nqb)=0.6396" in comparator.loop_nodesets(-40)[0]
    assert "v(ia)=0.4531 v(ib)=0.4531 v(xbias.xleaf.nqb)=0.3426" in comparator.loop_nodesets(125)[0]


@pytest.mark.parametrize("pbias", [0.619275123456, 1.0999999999, 0.60000000004, 0.9876543210987])
def test_held_pbias_keeps_a_tenth_of_a_nanovolt_through_six_printed_digits(pbias):
    high = math.floor(pbias * 1e4)
    low = (pbias * 1e4 - high) * 1e6
    held = float(f"{high:.6g}") * 1e-4 + float(f"{low:.6g}") * 1e-10
    assert abs(held - pbias) <= 1e-10


def test_settle_steps_the_temperature_from_the_corner():
    assert comparator.settle(-40, 27)[0][0] == "dc temp 27 -40 -9.571428"
    assert comparator.settle(125, 27)[0][0] == "dc temp 27 125 9.8"
    # the steps, cut toward zero, reach the end within 1e-5 C
    for temp in (-40, 125, -15, 90):
        step = float(comparator.settle(temp, 27)[0][0].split()[-1])
        steps = comparator.math.ceil(abs(temp - 27) / comparator.TEMP_STEP)
        assert abs(temp - 27) - 1e-5 <= abs(steps * step) <= abs(temp - 27)
    assert comparator.settle(27, 27) == comparator.settle(27) == (["op"], "")


def test_an_operating_point_is_read_without_an_index():
    text = comparator.deck("/run/header.spice", "/run/cells.spice", 27)
    assert "let outhigh = v(decision) lt 0.5 * v(vddd)" in text
    assert "[$&last]" not in text


# ------------------------------------------------------------------------------
# ngspice log
# ------------------------------------------------------------------------------
def test_error_in_log_fails():
    with pytest.raises(comparator.BenchError):
        comparator.check_log("Circuit: bench\nError: unknown subckt: xbuf decision out_low vddd 0 sg13g2_buf_1\n")


def test_missing_pivot_of_a_recovered_singular_matrix_passes():
    comparator.check_log("Warning: singular matrix:  check nodes a and b\n"
                         "Warning: spfactor.c, 230, Pivot for step = 2234 not found\n"
                         "Note: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("line", ["Unable to find definition of model x: not found",
                                  "Warning: spfactor.c, 230, Pivot for step = 2234 not found; op failed"])
def test_other_not_found_lines_still_fail(line):
    with pytest.raises(comparator.BenchError):
        comparator.check_log(line + "\n")


def test_recovered_operating_point_passes():
    comparator.check_log("Warning: singular matrix:  check node xbias.nr2\nWarning: Dynamic gmin stepping failed\n"
                         "Note: Transient op started\nNote: Transient op finished successfully\n" + KNOWN_SEARCH)
