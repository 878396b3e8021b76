# ==============================================================================
# test_trim.py  --  one-point trim of the read-out on synthetic records
# ==============================================================================

import importlib.util
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import equations as eq  # noqa: E402
from model import fit, readout, trim  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/error_model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

C_TRUE = {"cold": [-4000.0, 4500.0, -200.0], "mid": [-3000.0, 4200.0, -190.0], "hot": [-2000.0, 3900.0, -180.0]}
DV_PER_K = eq.n_f0 * eq.k / eq.q * math.log(3)


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------
def X_true(C, temp):
    C1, C2, C3 = C
    return (-C2 + math.sqrt(C2 ** 2 - 4 * C1 * (C3 - temp))) / (2 * C1)


def synthetic_record(offset=lambda temp: 0.0, gain=0.0):
    """Rows that C_TRUE reads back exactly, with offset(temp) added to every
    Vbe and dVbe scaled by 1 + gain after Vbe is set."""
    rows = []
    for temp in readout.grid():
        dV_be = DV_PER_K * eq.kelvin(temp)
        row = {"temp": temp, "V_be1": 0.65 - 0.0019 * temp, "dV_be": dV_be * (1 + gain)}
        for name, C in C_TRUE.items():
            row[f"V_be_{name}"] = dV_be / X_true(C, temp) + offset(temp)
            row[f"X_{name}"] = row["dV_be"] / row[f"V_be_{name}"]
        row["V_be_off"] = row["V_be_mid"]
        rows.append(row)
    return rows


def coefficients(**extra):
    return {"ranges": {name: {"C": C} for name, C in C_TRUE.items()},
            "vth1": 0.65 - 0.0019 * 30, "vth2": 0.65 - 0.0019 * 90, "window_v": 0.0, **extra}


def ptat(volts_at_t0):
    return lambda temp: volts_at_t0 * eq.kelvin(temp) / eq.kelvin(trim.T_0)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------
def test_untrimmed_record_reads_exactly():
    assert abs(trim.temperature_error(synthetic_record(), coefficients())["worst_c"]) < 1e-6


def test_ptat_offset_is_removed():
    rows = synthetic_record(ptat(5e-3))
    # 5 mV at T_0 is more than a degree before the trim
    assert abs(readout.temperature_error(rows, coefficients())["worst_c"]) > 1
    assert abs(trim.temperature_error(rows, coefficients())["worst_c"]) < 1e-6
    assert trim.trims(rows, coefficients())[0][1] == pytest.approx(5e-3, rel=1e-6)


@pytest.mark.parametrize("offset", [lambda temp: 3e-3, lambda temp: 2e-7 * (temp - 27) ** 2])
def test_other_shapes_are_left(offset):
    rows = synthetic_record(offset)
    found = trim.errors(rows, coefficients())
    at_T_0 = [error for error, temp, _, _ in found if temp == trim.T_0]
    assert max(abs(error) for error in at_T_0) < 1e-6
    assert abs(trim.temperature_error(rows, coefficients())["worst_c"]) > 0.1


def test_a_constant_offset_reads_high_hot_and_low_cold():
    # Vbe 3 mV high reads low; the trim takes it as PTAT, which removes too
    # much above T_0 and too little below
    found = trim.errors(synthetic_record(lambda temp: 3e-3), coefficients())
    assert next(error for error, temp, _, _ in found if temp == 125) > 0.1
    assert next(error for error, temp, _, _ in found if temp == -40) < -0.1


@pytest.mark.parametrize("T_0", [-41.0, 126.0, 300.0, 27.5])
def test_trim_temperature_off_the_grid_is_refused(T_0):
    with pytest.raises(ValueError):
        trim.trims(synthetic_record(), coefficients(), T_0=T_0)


def test_trim_at_either_end_is_accepted():
    for T_0 in (readout.T_LOW, readout.T_HIGH):
        assert abs(trim.temperature_error(synthetic_record(ptat(4e-3)), coefficients(), T_0=T_0)["worst_c"]) < 1e-6


def test_compensation_off_reads_the_vbe_with_no_units():
    rows = synthetic_record()
    for row in rows:
        row["V_be_off"] += 2e-3
    assert abs(trim.temperature_error(rows, coefficients())["worst_c"]) < 1e-6
    assert abs(trim.temperature_error(rows, coefficients(), compensation=False)["worst_c"]) > 0.1


# ------------------------------------------------------------------------------
# Frozen noise, T_0 error and their sum
# ------------------------------------------------------------------------------
def test_frozen_noise_is_three_sigma_over_root_n():
    n_dV, n_V = trim.frozen_noise("typical", 36)
    assert n_dV == pytest.approx(3 * 58.8e-6 / 6)
    assert n_V == pytest.approx(3 * 51.1e-6 / 6)


def test_noise_term_shrinks_as_one_over_root_n():
    rows = synthetic_record()
    terms = []
    for reads in (36, 144):
        n_dV, n_V = trim.frozen_noise("typical", reads)
        terms.append(trim.shift(rows, coefficients(), n_dV=n_dV, n_V=-n_V))
    assert terms[0] > 0.05
    assert terms[0] / terms[1] == pytest.approx(2, rel=0.01)


def test_t0_error_grows_towards_125_c():
    found = trim.errors(synthetic_record(), coefficients(), T_0_error=0.1)
    at = {temp: error for error, temp, _, _ in found}
    assert at[trim.T_0] == pytest.approx(0.1, rel=0.01)
    assert 1.5 < at[125] / at[trim.T_0] < 2.1


@pytest.mark.parametrize("sign", [1, -1])
def test_constant_terms_widen_the_error_on_its_own_side(sign):
    rows = synthetic_record(lambda temp: sign * 3e-3)
    found = trim.errors(rows, coefficients())
    bound = trim.constant_terms(rows, coefficients(), "typical")
    worst = trim.worst_case(rows, coefficients(), "typical")
    plain = readout.worst_magnitude([item[0] for item in found])
    assert worst["noiseless_c"] == plain
    assert worst["worst_c"] == pytest.approx(plain + math.copysign(max(bound.values()), plain))
    assert max(abs(error) + bound[tuple(key)] for error, *key in found) <= abs(worst["worst_c"]) + 1e-12
    assert abs(worst["worst_c"]) > abs(worst["noiseless_c"]) + 0.1
    assert math.copysign(1, worst["worst_c"]) == math.copysign(1, worst["noiseless_c"])
    # the bound is the largest shift of any one sign combination
    n_dV, n_V = trim.frozen_noise("typical")
    one = trim.shift(rows, coefficients(), n_dV=n_dV, n_V=n_V, T_0_error=trim.T_0_ERROR)
    assert max(bound.values()) >= one > 0.1


def test_constant_terms_follow_the_noise_of_the_corner():
    rows = synthetic_record()
    terms = {corner: max(trim.constant_terms(rows, coefficients(), corner).values())
             for corner in ("slow_cold", "fast_hot")}
    assert terms["fast_hot"] > terms["slow_cold"]


# ------------------------------------------------------------------------------
# Ratio term
# ------------------------------------------------------------------------------
def test_ratio_term_is_zero_at_nominal_and_follows_the_gain():
    nominal = synthetic_record()
    data = coefficients(dV_be_nom=trim.row_at(nominal, readout.NOM)["dV_be"])
    zero, schematic = trim.ratio_terms(nominal, data)
    assert abs(zero) < 1e-6
    high, _ = trim.ratio_terms(synthetic_record(gain=2e-3), data)
    double, _ = trim.ratio_terms(synthetic_record(gain=4e-3), data)
    low, _ = trim.ratio_terms(synthetic_record(gain=-2e-3), data)
    # dVbe high reads high before the trim and low at 125 C after it
    assert readout.temperature_error(synthetic_record(gain=2e-3), data)["worst_c"] > 0.05
    assert high < -0.05 and low > 0.05
    assert double / high == pytest.approx(2, rel=0.02)
    assert low == pytest.approx(-high, rel=0.02)
    # the schematic's 3 sigma of 0.0196 mV is a gain of 0.2 % at 27 C
    gain = 3 * trim.SIGMA_DV_BE_SCHEMATIC / data["dV_be_nom"]
    assert schematic == pytest.approx(abs(high) * gain / 2e-3, rel=0.02)


# ------------------------------------------------------------------------------
# Trimmed fit
# ------------------------------------------------------------------------------
def write_runs(folder, records):
    for index, record in enumerate(records, 1):
        run = folder / f"typical_sample_{index}"
        run.mkdir()
        (run / "model.json").write_text(json.dumps({"record": record}))


def test_trimmed_fit_recovers_the_coefficients():
    records = [synthetic_record(ptat(2e-3)), synthetic_record(ptat(-2e-3))]
    data = fit.trimmed_coefficients(records)
    for name, C in C_TRUE.items():
        assert data["ranges"][name]["C"] == pytest.approx(C, rel=1e-3)
    assert data["T_0_c"] == trim.T_0 and data["compensation"] is True
    for record in records:
        assert abs(trim.temperature_error(record, data)["worst_c"]) < 0.01


def test_fit_writes_every_coefficient_file(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    write_runs(runs, [synthetic_record(), synthetic_record(ptat(1e-3))])
    fit.main([str(runs), str(tmp_path)])
    assert readout.load_coefficients(tmp_path / "coefficients.json")
    for name, compensation in (("coefficients_trimmed.json", True), ("coefficients_trimmed_off.json", False)):
        data = trim.load_coefficients(tmp_path / name, compensation)
        assert "make coefficients" in data["generated"]


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
def test_record_without_vbe_or_dvbe_fails():
    rows = synthetic_record()
    del rows[10]["V_be_hot"]
    with pytest.raises(ValueError):
        trim.temperature_error(rows, coefficients())
    rows = synthetic_record()
    del trim.row_at(rows, trim.T_0)["dV_be"]
    with pytest.raises(ValueError):
        trim.temperature_error(rows, coefficients())
    rows = [row for row in synthetic_record() if row["temp"] != trim.T_0]
    with pytest.raises(ValueError):
        trim.temperature_error(rows, coefficients())


def test_unknown_corner_or_no_reads_fails():
    with pytest.raises(ValueError):
        trim.frozen_noise("fast_same")
    with pytest.raises(ValueError):
        trim.frozen_noise("typical", 0)


def test_ratio_term_needs_the_nominal_dvbe():
    with pytest.raises(ValueError):
        trim.ratio_terms(synthetic_record(), coefficients())


def test_trimmed_coefficients_must_match(tmp_path):
    path = tmp_path / "coefficients_trimmed.json"
    with pytest.raises(ValueError):
        trim.load_coefficients(path, True)
    good = coefficients(T_0_c=trim.T_0, compensation=True, dV_be_nom=0.029)
    path.write_text(json.dumps(good))
    assert trim.load_coefficients(path, True)
    with pytest.raises(ValueError):
        trim.load_coefficients(path, False)
    for key, value in (("T_0_c", 35.0), ("dV_be_nom", None)):
        path.write_text(json.dumps(dict(good, **{key: value})))
        with pytest.raises(ValueError):
            trim.load_coefficients(path, True)


def test_committed_trimmed_coefficients_load():
    trim.load_coefficients(ROOT / "model/coefficients_trimmed.json", True)
    trim.load_coefficients(ROOT / "model/coefficients_trimmed_off.json", False)


def test_bench_needs_its_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.corner_name()
