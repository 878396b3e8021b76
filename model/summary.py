# ==============================================================================
# summary.py  --  trimmed read-out figures of a model run, per corner
# ==============================================================================
"""python3 -m model.summary RUNS [T_0]

RUNS holds the model bench's run folders of one signoff sim with samples.
Each sample's record is rebuilt from the parameters in its model.json, so
runs made before the record held Vbe and dVbe are read too. The committed
coefficients are used; with T_0, the trimmed ones are refitted at that T_0
from the typical samples of RUNS.
"""

import json
import statistics
import sys
from pathlib import Path

from model import fit, readout, trim

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow_cold", "fast_hot")


def records(runs, corner):
    result = []
    for folder in fit.sample_folders(runs, corner):
        path = folder / "model.json"
        try:
            parameters = json.loads(path.read_text())["parameters"]
        except (OSError, json.JSONDecodeError, KeyError) as error:
            raise ValueError(f"{path}: {error}") from None
        result.append(readout.record(parameters))
    return result


def statistics_line(name, values):
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return (f"  {name:26}  mean {mean:+7.3f}  sigma {sigma:6.3f}  "
            f"mean-3sigma {mean - 3 * sigma:+7.3f}  mean+3sigma {mean + 3 * sigma:+7.3f}")


def main(arguments):
    if len(arguments) not in (1, 2):
        raise ValueError("usage: python3 -m model.summary RUNS [T_0]")
    runs = Path(arguments[0])
    by_corner = {corner: records(runs, corner) for corner in CORNERS}
    plain = readout.load_coefficients(ROOT / "model/coefficients.json")
    T_0 = trim.T_0
    if len(arguments) == 2:
        T_0 = trim.check_T_0(float(arguments[1]))
        trimmed = fit.trimmed_coefficients(by_corner["typical"], True, T_0)
        trimmed_off = fit.trimmed_coefficients(by_corner["typical"], False, T_0)
    else:
        trimmed = trim.load_coefficients(ROOT / "model/coefficients_trimmed.json", True)
        trimmed_off = trim.load_coefficients(ROOT / "model/coefficients_trimmed_off.json", False)

    print(f"T_0 {T_0:g} C, {trim.READS} reads, T_0 known to {trim.T_0_ERROR:g} C")
    for corner, samples in by_corner.items():
        if len(samples) < 2:
            raise ValueError(f"{runs} holds {len(samples)} samples at {corner}")
        columns = {name: [] for name in ("temp_error_c", "temp_error_trimmed_c", "temp_error_trimmed_off_c",
                                         "trimmed_no_estimates_c", "trimmed_at_125_c", "constant_term_c",
                                         "ratio_term_c", "ratio_term_schematic_c")}
        for rows in samples:
            found = trim.figures(rows, trimmed, trimmed_off, corner, T_0=T_0)
            columns["temp_error_c"].append(readout.temperature_error(rows, plain)["worst_c"])
            columns["temp_error_trimmed_c"].append(found["trimmed"]["worst_c"])
            columns["temp_error_trimmed_off_c"].append(found["trimmed_off"]["worst_c"])
            columns["trimmed_no_estimates_c"].append(found["trimmed"]["noiseless_c"])
            columns["trimmed_at_125_c"].append(readout.worst_magnitude(
                [error for error, at, _, _ in trim.errors(rows, trimmed, T_0=T_0) if at == readout.T_HIGH]))
            columns["constant_term_c"].append(found["trimmed"]["constant_term_c"])
            columns["ratio_term_c"].append(found["ratio_term_c"])
            columns["ratio_term_schematic_c"].append(found["ratio_term_schematic_c"])
        print(f"{corner}, {len(samples)} samples")
        for name, values in columns.items():
            print(statistics_line(name, values))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        print(f"summary failed: {error}", file=sys.stderr)
        sys.exit(1)
