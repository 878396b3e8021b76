#!/usr/bin/env python3
# ==============================================================================
# error_attempts.py  --  temperature error of design changes, by the model
# ==============================================================================
"""python3 characterization/error_attempts.py MODEL_RUNS

MODEL_RUNS is the spec/model folder of a signoff sim of the model bench with
its samples at typical, slow_cold and fast_hot. Each change is applied to the
parameters that every sample's block simulations gave, the read-out is fitted
again on the typical samples, and the temperature error is taken as the
locked row takes it (mean +- 3 sigma of the samples' signed worst error).
"""

import copy
import itertools
import json
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit, readout  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
BUILT = dict(readout.UNITS)


def load(runs):
    parameters = {}
    for corner in CORNERS:
        folders = fit.sample_folders(runs, corner)
        if len(folders) < 2:
            raise SystemExit(f"{runs}: {len(folders)} samples at {corner}")
        try:
            parameters[corner] = [json.loads((folder / "model.json").read_text())["parameters"] for folder in folders]
        except (OSError, json.JSONDecodeError, KeyError) as error:
            raise SystemExit(f"{runs}: {error}") from None
    return parameters


def changed(parameters, unit_area=1.0, current=1.0):
    """Compensation units of unit_area times their size, Q0 and Q1 at current times their unit."""
    result = copy.deepcopy(parameters)
    result["a_group"] = {group: a * unit_area for group, a in parameters["a_group"].items()}
    result["R_nom"] = parameters["R_nom"] / current
    return result


def row_figure(parameters, units, **change):
    readout.UNITS.clear()
    readout.UNITS.update(units)
    try:
        records = {corner: [readout.record(changed(p, **change)) for p in samples]
                   for corner, samples in parameters.items()}
        coefficients = fit.coefficients(records["typical"])
        figure = {}
        for corner, corner_records in records.items():
            errors = [readout.temperature_error(record, coefficients)["worst_c"] for record in corner_records]
            mean, sigma = statistics.mean(errors), statistics.stdev(errors)
            figure[corner] = (mean - 3 * sigma, mean + 3 * sigma, mean)
    finally:
        readout.UNITS.clear()
        readout.UNITS.update(BUILT)
    return figure


def worst(figure):
    return readout.worst_magnitude([value for low, high, _ in figure.values() for value in (low, high)])


def line(label, figure):
    cells = "  ".join(f"{corner} {low:+.2f} to {high:+.2f} (mean {mean:+.2f})"
                      for corner, (low, high, mean) in figure.items())
    return f"{label:34}  worst {worst(figure):+.2f} C   {cells}"


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    parameters = load(sys.argv[1])
    print(line(f"built, units {BUILT}", row_figure(parameters, BUILT)))

    # every count of units for each range
    maps = [dict(zip(BUILT, counts)) for counts in itertools.product((4, 5, 6), repeat=3)]
    figures = [(units, row_figure(parameters, units)) for units in maps]
    best_units, best = min(figures, key=lambda item: abs(worst(item[1])))
    print(line(f"best of 27 maps, {best_units}", best))

    for area in (1.5, 2.0):
        print(line(f"units of {area:g} x area", row_figure(parameters, BUILT, unit_area=area)))
    for current in (0.5, 2.0):
        print(line(f"Q0 and Q1 at {current:g} x unit current", row_figure(parameters, BUILT, current=current)))


if __name__ == "__main__":
    main()
