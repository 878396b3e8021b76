#!/usr/bin/env python3
# ==============================================================================
# compensation.py  --  size Q0's compensation unit over HBT corners
# ==============================================================================
"""python3 characterization/compensation.py [--unit N]

Sweeps one Q0 instance (npn13G2, Nx = 1) and one compensation instance
(npn13G2, Nx = 8, collector and emitter grounded) against base voltage, for the
kit's three HBT corner parameter sets in one ngspice run, then solves

    8 * I_Q0(V) + n * I_comp(V) = I_unit(T)

for the Vbe of Q0 with n compensation instances switched in. Prints the spread
ratio (compensated over uncompensated Vbe range across the three sets), picks
the unit size and which range gets 6, 5 and 4 units, and writes
build/compensation/compensation.csv.
"""

import argparse
import csv
import itertools
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OUT = ROOT / "build/compensation"

# ------------------------------------------------------------------------------
# Operating point and ranges
# ------------------------------------------------------------------------------

CORNER_SETS = ["hbt_typ", "hbt_bcs", "hbt_wcs"]
Q0_INSTANCES = 8
UNIT_CURRENT_27C = 0.5e-6
RANGES = {"cold": (-40, 35), "mid": (25, 95), "hot": (85, 125)}
TEMPS = [-40, 25, 27, 35, 85, 95, 125]
COUNTS = [4, 5, 6]
UNIT_CHOICES = range(4, 13)

# The vbe_spread row allows 0.667 at 3 sigma. The unit is sized for 0.60 at
# 27 C nominal, leaving the rest for mismatch and the switch resistance.
TARGET_RATIO = 0.60
TARGET_TEMP = 27


def corner_params(name):
    text = (MODELS / "cornerHBT.lib").read_text()
    body = re.search(rf"^\.LIB {name}\n(.*?)^\.ENDL", text, re.M | re.S)
    if body is None:
        raise SystemExit(f"cornerHBT.lib has no section {name}")
    return re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", body.group(1), re.M)


def unit_current(temp):
    return UNIT_CURRENT_27C * (temp + 273.15) / 300.15


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def deck():
    lines = [
        "Compensation sweep, Q0 and one Nx = 8 compensation instance",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        "vbase  base 0     0.6",
        "vq0    base q0    0",
        "vcomp  base comp  0",
        "xq0    q0   q0   0 0 npn13G2 Nx=1",
        "xcomp  0    comp 0 0 npn13G2 Nx=8",
        ".control",
    ]
    for name in CORNER_SETS:
        lines += [f"alterparam {param}={value}" for param, value in corner_params(name)]
        lines.append("reset")
        for temp in TEMPS:
            lines += [f"option temp={temp}", "dc vbase 0.25 0.95 0.5m",
                      f"wrdata {name}_{temp}.dat i(vq0) i(vcomp)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep():
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "sweep.sp").write_text(deck())
    (OUT / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=OUT, capture_output=True, text=True)
    (OUT / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise SystemExit(f"ngspice failed, see {OUT / 'sweep.log'}")
    curves = {}
    for name in CORNER_SETS:
        for temp in TEMPS:
            table = np.loadtxt(OUT / f"{name}_{temp}.dat")
            curves[name, temp] = (table[:, 0], table[:, 1], table[:, 3])
    return curves


# ------------------------------------------------------------------------------
# Solution
# ------------------------------------------------------------------------------

def vbe(curves, name, temp, instances):
    v, i_q0, i_comp = curves[name, temp]
    total = Q0_INSTANCES * i_q0 + instances * i_comp
    if not total[0] < unit_current(temp) < total[-1]:
        raise SystemExit(f"unit current outside the sweep at {name}, {temp} C")
    return float(np.interp(unit_current(temp), total, v))


def spread(curves, temp, instances):
    values = [vbe(curves, name, temp, instances) for name in CORNER_SETS]
    return max(values) - min(values)


def ratio(curves, temp, instances):
    return spread(curves, temp, instances) / spread(curves, temp, 0)


def comp_fraction(curves, temp, instances):
    v, _, i_comp = curves["hbt_typ", temp]
    v_q0 = vbe(curves, "hbt_typ", temp, instances)
    return instances * float(np.interp(v_q0, v, i_comp)) / unit_current(temp)


def pick_unit(curves):
    for unit in UNIT_CHOICES:
        if ratio(curves, TARGET_TEMP, 6 * unit) <= TARGET_RATIO:
            return unit
    raise SystemExit(f"no unit up to {max(UNIT_CHOICES)} instances reaches {TARGET_RATIO}")


def pick_ranges(curves, unit):
    # Every count must be used once; the flattest ratio over all range ends wins.
    best = None
    for counts in itertools.permutations(COUNTS):
        ratios = [ratio(curves, temp, count * unit)
                  for count, (low, high) in zip(counts, RANGES.values()) for temp in (low, high)]
        flatness = max(ratios) - min(ratios)
        if best is None or flatness < best[0]:
            best = (flatness, dict(zip(RANGES, counts)))
    return best[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--unit", type=int, help="instances a unit, instead of the picked size")
    args = parser.parse_args()

    curves = sweep()
    unit = args.unit or pick_unit(curves)
    assignment = pick_ranges(curves, unit)

    print(f"Unit size against the 27 C spread ratio with 6 units (target {TARGET_RATIO}):")
    for candidate in UNIT_CHOICES:
        print(f"  {candidate:2d} instances a unit: {ratio(curves, TARGET_TEMP, 6 * candidate):.3f}")
    print(f"\nUnit: {unit} npn13G2 instances of Nx = 8 "
          f"({unit * 8 // Q0_INSTANCES} times Q0's emitter area a unit)")
    print("Ranges: " + ", ".join(f"{name} {count} units" for name, count in assignment.items()))

    rows = []
    for temp in TEMPS:
        row = {"temp_c": temp, "uncompensated_mv": round(spread(curves, temp, 0) * 1e3, 2),
               "vbe_typ_off_mv": round(vbe(curves, "hbt_typ", temp, 0) * 1e3, 1)}
        for count in COUNTS:
            row[f"ratio_{count}"] = round(ratio(curves, temp, count * unit), 3)
            row[f"fraction_{count}"] = round(comp_fraction(curves, temp, count * unit), 3)
        row["ranges"] = " ".join(name for name, (low, high) in RANGES.items() if low <= temp <= high)
        rows.append(row)

    print(f"\n{'T (C)':>6} {'Vbe off':>8} {'spread off':>11}" + "".join(f" {f'ratio {c}':>8}" for c in COUNTS)
          + "".join(f" {f'Icomp/I {c}':>10}" for c in COUNTS) + "  ranges")
    for row in rows:
        print(f"{row['temp_c']:>6} {row['vbe_typ_off_mv']:>8.1f} {row['uncompensated_mv']:>11.2f}"
              + "".join(f" {row[f'ratio_{c}']:>8.3f}" for c in COUNTS)
              + "".join(f" {row[f'fraction_{c}']:>10.3f}" for c in COUNTS) + f"  {row['ranges']}")

    with open(OUT / "compensation.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    main()
