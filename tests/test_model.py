# ==============================================================================
# test_model.py  --  error model, read-out fit and model bench input
# ==============================================================================

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import equations as eq  # noqa: E402
from model import fit, readout  # noqa: E402

import importlib.util  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/error_model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

TYPICAL = {"vbic_is": 1.0, "vbic_ibei": 1.0}
C_TRUE = {"cold": [-4000.0, 4500.0, -200.0], "mid": [-3000.0, 4200.0, -190.0], "hot": [-2000.0, 3900.0, -180.0]}


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------
def test_dvbe_follows_nf_of_t():
    # nf(T) k/q ln 3: 28.93 mV at 27 C, 95.41 and 97.79 uV/K at -40 and 125 C
    assert eq.dV_be(eq.kelvin(27), 1.0) * 1e3 == pytest.approx(28.93, abs=0.01)
    assert eq.dV_be(eq.kelvin(-40), 1.0) / eq.kelvin(-40) * 1e6 == pytest.approx(95.41, abs=0.02)
    assert eq.dV_be(eq.kelvin(125), 1.0) / eq.kelvin(125) * 1e6 == pytest.approx(97.79, abs=0.02)


def test_density_error_moves_dvbe_by_its_log():
    T = eq.kelvin(27)
    assert eq.dV_be(T, 1.01) - eq.dV_be(T, 1.0) == pytest.approx(eq.n_f(T) * eq.V_T(T) * math.log(1.01))


@pytest.mark.parametrize("temp, volts", [(27, 0.5617749), (125, 0.3822967), (-40, 0.6773525)])
def test_single_transistor_against_ngspice(temp, volts):
    # one diode-connected npn13G2, Nx = 1, at 20 nA, typical card (ngspice run)
    T = eq.kelvin(temp)
    assert eq.V_be(T, 20e-9, 1.0, 0.0, TYPICAL, eq.I_leak(T, 1, 1)) == pytest.approx(volts, abs=5e-6)


def test_units_lower_vbe_and_more_units_lower_it_further():
    T = eq.kelvin(27)
    alone = eq.V_be(T, 0.5e-6, 32, 0.0, TYPICAL)
    four = eq.V_be(T, 0.5e-6, 32, 1280, TYPICAL)
    six = eq.V_be(T, 0.5e-6, 32, 1920, TYPICAL)
    assert alone > four > six
    # twice the current raises Vbe by about nf VT ln 2 with no units
    assert eq.V_be(T, 1e-6, 32, 0.0, TYPICAL) - alone == pytest.approx(eq.n_f(T) * eq.V_T(T) * math.log(2), rel=0.02)


def test_composite_r_and_ptat_current():
    assert eq.R(eq.T_nom, 1e5) == 1e5
    assert eq.R(eq.T_nom + 100, 1e5) == pytest.approx(1e5 * (1 + eq.R_tc2 * 1e4))
    # no loop error: the current rises as nf(T) T / R(T)
    I_27 = eq.I_PTAT(eq.T_nom, 1e5, (0, 0, 0))
    I_125 = eq.I_PTAT(eq.kelvin(125), 1e5, (0, 0, 0))
    ratio = eq.n_f(eq.kelvin(125)) * eq.kelvin(125) / (eq.n_f0 * eq.T_nom) / (1 + eq.R_tc2 * 98 ** 2)
    assert I_125 / I_27 == pytest.approx(ratio)


def test_corner_factors_from_the_kit(tmp_path):
    kit = tmp_path / "cornerHBT.lib"
    kit.write_text(".LIB hbt_wcs\n.param vbic_is = 0.74\n.param vbic_ibei = 1.33\n.ENDL hbt_wcs\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* slow_cold\n.lib {kit} hbt_wcs\n")
    assert eq.corner_factors(header) == {"vbic_is": 0.74, "vbic_ibei": 1.33}


def test_corner_factors_fail_without_a_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.lib /nowhere/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(ValueError):
        eq.corner_factors(header)
    kit = tmp_path / "cornerHBT.lib"
    kit.write_text(".LIB hbt_wcs\n.param vbic_is = 0.74\n.ENDL hbt_wcs\n")
    header.write_text(f".lib {kit} hbt_wcs\n")
    with pytest.raises(ValueError):
        eq.corner_factors(header)


# ------------------------------------------------------------------------------
# Read-out fit on synthetic data of known temperature
# ------------------------------------------------------------------------------
def synthetic_record(C=C_TRUE, V_be1_at=lambda temp: 0.65 - 0.0019 * temp):
    """Rows whose X of each range reads back exactly the temperature through C."""
    rows = []
    for temp in readout.grid():
        row = {"temp": temp, "V_be1": V_be1_at(temp)}
        for name, (C1, C2, C3) in C.items():
            # the root of C1 X^2 + C2 X + C3 = temp near X = 0.05 to 0.12
            discriminant = C2 ** 2 - 4 * C1 * (C3 - temp)
            row[f"X_{name}"] = (-C2 + math.sqrt(discriminant)) / (2 * C1)
        rows.append(row)
    return rows


def write_runs(folder, records):
    for index, record in enumerate(records, 1):
        run = folder / f"typical_sample_{index}"
        run.mkdir()
        (run / "model.json").write_text(json.dumps({"record": record}))


def test_fit_recovers_the_coefficients(tmp_path):
    write_runs(tmp_path, [synthetic_record(), synthetic_record()])
    data = fit.coefficients(fit.load_records(tmp_path))
    for name, C in C_TRUE.items():
        assert data["ranges"][name]["C"] == pytest.approx(C, rel=1e-6)
    assert data["vth1"] == pytest.approx(0.65 - 0.0019 * 30)
    assert data["vth2"] == pytest.approx(0.65 - 0.0019 * 90)


def test_true_coefficients_read_back_the_temperature():
    coefficients = {"ranges": {name: {"C": C} for name, C in C_TRUE.items()},
                    "vth1": 0.65 - 0.0019 * 30, "vth2": 0.65 - 0.0019 * 90, "window_v": 3.5e-3}
    error = readout.temperature_error(synthetic_record(), coefficients)
    assert abs(error["worst_c"]) < 1e-6


@pytest.mark.parametrize("change", [lambda C: [2 * c for c in C], lambda C: [-c for c in C]])
def test_a_factor_of_two_or_a_swapped_sign_shows(change):
    coefficients = {"ranges": {name: {"C": change(C)} for name, C in C_TRUE.items()},
                    "vth1": 0.65 - 0.0019 * 30, "vth2": 0.65 - 0.0019 * 90, "window_v": 3.5e-3}
    assert abs(readout.temperature_error(synthetic_record(), coefficients)["worst_c"]) > 40


def test_swapped_ranges_show():
    swapped = {"cold": C_TRUE["hot"], "mid": C_TRUE["mid"], "hot": C_TRUE["cold"]}
    coefficients = {"ranges": {name: {"C": C} for name, C in swapped.items()},
                    "vth1": 0.65 - 0.0019 * 30, "vth2": 0.65 - 0.0019 * 90, "window_v": 3.5e-3}
    assert abs(readout.temperature_error(synthetic_record(), coefficients)["worst_c"]) > 1


@pytest.mark.parametrize("values, worst", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0, 2.0], -3.0),
                                           ([2.0, 1.0, 3.0], 3.0), ([3.0, 2.0, -1.0], 3.0)])
def test_worst_keeps_its_sign_in_both_orders(values, worst):
    assert readout.worst_magnitude(values) == worst
    assert readout.worst_magnitude(list(reversed(values))) == worst


def test_temperature_error_picks_the_worst_row_in_both_orders():
    coefficients = {"ranges": {name: {"C": C} for name, C in C_TRUE.items()},
                    "vth1": 0.65 - 0.0019 * 30, "vth2": 0.65 - 0.0019 * 90, "window_v": 0.0}
    rows = synthetic_record()
    hot = next(row for row in rows if row["temp"] == 120)
    cold = next(row for row in rows if row["temp"] == -30)
    hot["X_hot"] *= 1.02      # reads high
    cold["X_cold"] *= 0.99    # reads low, by less
    forward = readout.temperature_error(rows, coefficients)
    backward = readout.temperature_error(list(reversed(rows)), coefficients)
    assert forward == backward
    assert forward["worst_at_c"] == 120 and forward["worst_range"] == "hot" and forward["worst_c"] > 0


def test_threshold_window_offers_both_ranges():
    coefficients = {"vth1": 0.6, "vth2": 0.5, "window_v": 0.002}
    assert readout.candidate_ranges(0.65, coefficients) == ["cold"]
    assert readout.candidate_ranges(0.601, coefficients) == ["cold", "mid"]
    assert readout.candidate_ranges(0.55, coefficients) == ["mid"]
    assert readout.candidate_ranges(0.499, coefficients) == ["mid", "hot"]
    assert readout.candidate_ranges(0.40, coefficients) == ["hot"]


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_fit_fails_on_a_missing_or_garbled_record(tmp_path):
    with pytest.raises(ValueError):
        fit.load_records(tmp_path)
    write_runs(tmp_path, [synthetic_record()])
    (tmp_path / "typical_sample_2").mkdir()
    with pytest.raises(ValueError):
        fit.load_records(tmp_path)
    (tmp_path / "typical_sample_2" / "model.json").write_text("{not json")
    with pytest.raises(ValueError):
        fit.load_records(tmp_path)


def test_coefficients_fail_when_incomplete(tmp_path):
    path = tmp_path / "coefficients.json"
    with pytest.raises(ValueError):
        readout.load_coefficients(path)
    path.write_text(json.dumps({"ranges": {"cold": {"C": [1, 2, 3]}, "mid": {"C": [1, 2]}, "hot": {"C": [1, 2, 3]}},
                                "vth1": 0.6, "vth2": 0.5, "window_v": 0.0035}))
    with pytest.raises(ValueError):
        readout.load_coefficients(path)
    path.write_text(json.dumps({"ranges": {name: {"C": [1, 2, 3]} for name in readout.UNITS}, "vth1": 0.6}))
    with pytest.raises(ValueError):
        readout.load_coefficients(path)


def test_committed_coefficients_load():
    data = readout.load_coefficients(ROOT / "model/coefficients.json")
    assert "generated" in data and "make coefficients" in data["generated"]


def test_waveforms_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_waves(tmp_path / "points_+27.txt")
    path = tmp_path / "points_+27.txt"
    names = " ".join(("time",) + bench.PROBES)
    good = " ".join(["0"] * (len(bench.PROBES) + 1))
    path.write_text(f"{names}\n{good}\n{good}\n1 2 3\n")
    with pytest.raises(bench.BenchError):
        bench.read_waves(path)
    path.write_text(f"{names}\n{good}\n{good}\n" + " ".join(["x"] * (len(bench.PROBES) + 1)) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_waves(path)
    path.write_text("time v(vbe)\n0 0\n1 1\n2 2\n")
    with pytest.raises(bench.BenchError):
        bench.read_waves(path)


def test_readings_interpolate_and_reject_drift():
    times = [0.0, 100e-6, 230e-6]
    columns = {"time": times}
    for probe in bench.PROBES:
        columns[probe] = [0.5, 0.5, 0.5]
    columns["v(tcel)"] = [27.0] * 3
    points = bench.readings(columns, 27, ("u4",))
    assert points[27, "u4"]["v(vbe)"] == 0.5
    # a linear drift of 1 mV over the whole run moves 21.7 uV in 5 us
    columns["v(vbe)"] = [0.5, 0.5 + 1e-3 * 100 / 230, 0.501]
    with pytest.raises(bench.BenchError):
        bench.readings(columns, 27, ("u4",))
    columns["v(vbe)"] = [0.5] * 3
    columns["v(tcel)"] = [30.0] * 3
    with pytest.raises(bench.BenchError):
        bench.readings(columns, 27, ("u4",))
