#!/usr/bin/env python3
# ==============================================================================
# plots.py  --  datasheet curves from the function testbench runs
# ==============================================================================
"""python3 doc/plots.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER is the spec folder of `signoff sim ... function --at temp=...`
(build/signoff/kilnwatch.sim.function/spec); every run.log below it is read.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURES = ("dvbe_mv", "dvbe_slope_uv_k", "vbe_mv", "vbe1_mv")
CORNERS = ("typical", "slow_cold", "fast_hot")


def read_run(log):
    """{figure: value} printed as 'name = number' in one run.log."""
    text = log.read_text(errors="replace")
    if failed := re.search(r"(?m)^.*(Error|aborted|Timestep too small).*$", text):
        raise SystemExit(f"{log}: the run failed ({failed[0].strip()})")
    values = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise SystemExit(f"{log}: {name} printed {len(found)} times")
        values[name] = float(found[0])
    return values


def point(folder):
    """(corner, temperature) from a run folder named like typical_temp_-40."""
    match = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)", folder.name)
    if not match or match[1] not in CORNERS:
        raise SystemExit(f"{folder}: not a corner and temperature run")
    return match[1], float(match[2])


def collect(spec_folder):
    curves = {}
    for log in sorted(Path(spec_folder).glob("function/*/run.log")):
        corner, temp = point(log.parent)
        curves.setdefault(corner, []).append((temp, read_run(log)))
    if not curves:
        raise SystemExit(f"no function runs under {spec_folder}")
    return {corner: sorted(points, key=lambda item: item[0]) for corner, points in curves.items()}


def plot(curves, figure, label, path):
    fig, axis = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    for corner, points in curves.items():
        axis.plot([temp for temp, _ in points], [values[figure] for _, values in points], marker="o", markersize=3, label=corner)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel(label)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    curves = collect(sys.argv[1])
    out = Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    plot(curves, "vbe_mv", "Vbe of Q0, 6 units (mV)", out / "vbe.png")
    plot(curves, "dvbe_mv", "ΔVbe (mV)", out / "dvbe.png")
    plot(curves, "dvbe_slope_uv_k", "ΔVbe / T (µV/K)", out / "dvbe_slope.png")


if __name__ == "__main__":
    main()
