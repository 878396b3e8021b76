#!/usr/bin/env python3
# ==============================================================================
# plot_model.py  --  datasheet curves of the error model and the comparators
# ==============================================================================
"""python3 doc/plot_model.py MODEL_RUNS COMPARATOR_RUNS OUT_FOLDER

MODEL_RUNS is the spec/model folder of a signoff sim of the model bench with
20 samples at typical, slow_cold and fast_hot; COMPARATOR_RUNS the
spec/comparator folder of a run of the comparator bench with its samples.
"""

import json
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit, readout  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")


def sample_folders(runs, corner):
    folders = fit.sample_folders(runs, corner)
    if len(folders) < 2:
        raise SystemExit(f"{runs}: {len(folders)} samples at {corner}")
    return folders


def error_curves(runs, coefficients):
    """{corner: (temperatures, mean, sigma)} of the read-out error of each sample,
    in the worse of the candidate ranges at each temperature."""
    curves = {}
    for corner in CORNERS:
        per_sample = []
        for folder in sample_folders(runs, corner):
            try:
                rows = json.loads((folder / "model.json").read_text())["record"]
            except (OSError, json.JSONDecodeError, KeyError) as error:
                raise SystemExit(f"{folder}: {error}") from None
            per_sample.append([readout.temperature_error([row], coefficients)["worst_c"] for row in rows])
            temps = [row["temp"] for row in rows]
        mean = [statistics.mean(values) for values in zip(*per_sample)]
        sigma = [statistics.stdev(values) for values in zip(*per_sample)]
        curves[corner] = (temps, mean, sigma)
    return curves


def offsets(runs):
    """{corner: [(before, after)]} in mV from each sample's command.log."""
    result = {}
    for corner in CORNERS:
        pairs = []
        for folder in sample_folders(runs, corner):
            text = (folder / "command.log").read_text(errors="replace")
            values = [re.findall(rf"(?m)^{name} = (\S+)$", text) for name in ("offset_before_mv", "offset_after_mv")]
            if any(len(found) != 1 for found in values):
                raise SystemExit(f"{folder}: offsets not printed once each")
            pairs.append((float(values[0][0]), float(values[1][0])))
        result[corner] = pairs
    return result


def plot_error(curves, path):
    fig, axis = plt.subplots(figsize=(4.6, 3.2), dpi=110)
    for corner, (temps, mean, sigma) in curves.items():
        line, = axis.plot(temps, mean, label=corner, linewidth=1)
        axis.fill_between(temps, [m - 3 * s for m, s in zip(mean, sigma)], [m + 3 * s for m, s in zip(mean, sigma)],
                          color=line.get_color(), alpha=0.2, linewidth=0)
    for limit in (-3, 3):
        axis.axhline(limit, color="black", linewidth=0.6, linestyle="--")
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("temperature error (°C), mean ± 3σ")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_offsets(pairs, path):
    fig, axis = plt.subplots(figsize=(4.6, 3.2), dpi=110)
    for index, (corner, values) in enumerate(pairs.items()):
        axis.scatter([index - 0.12] * len(values), [before for before, _ in values], s=8, marker="o",
                     color="tab:gray", label="before" if index == 0 else None)
        axis.scatter([index + 0.12] * len(values), [after for _, after in values], s=8, marker="s",
                     color="tab:blue", label="after" if index == 0 else None)
    axis.axhline(2.5, color="black", linewidth=0.6, linestyle="--")
    axis.set_xticks(range(len(pairs)), list(pairs))
    axis.set_ylabel("|offset| (mV)")
    axis.grid(True, linewidth=0.3, axis="y")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    model_runs, comparator_runs, out = sys.argv[1], sys.argv[2], Path(sys.argv[3])
    coefficients = readout.load_coefficients(ROOT / "model/coefficients.json")
    out.mkdir(parents=True, exist_ok=True)
    plot_error(error_curves(model_runs, coefficients), out / "temp_error.png")
    plot_offsets(offsets(comparator_runs), out / "comparator_offset.png")


if __name__ == "__main__":
    main()
