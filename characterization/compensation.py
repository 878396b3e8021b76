#!/usr/bin/env python3
# ==============================================================================
# compensation.py  --  Q0 compensation unit over crossed corners
# ==============================================================================
"""python3 characterization/compensation.py [--q0-units 1|2] [--unit N]

Sweeps one Q0 instance and one compensation instance against base voltage
for the kit's three HBT corner sets, solves Q0's Vbe with the crossed
resistor corners applied to its unit current, and tabulates every candidate
unit size: spread ratio of the totals and crossed-corner temperature error.
"""

import argparse
import csv
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OUT = ROOT / "build/compensation"

# ------------------------------------------------------------------------------
# Device and circuit constants
# ------------------------------------------------------------------------------

HBT_SETS      = ["hbt_typ", "hbt_bcs", "hbt_wcs"]
Q0_INSTANCES  = 32
COMP_NX       = 8
MIRROR_UNIT   = 0.5e-6           # A at 27 C
NF, TNF       = 1.018, 1.5e-4    # npn13G2 card
K_Q           = 1.380649e-23 / 1.602176634e-19

# Bias current goes as 1/R. rppd body with about 7 % rhigh.
R_FACTOR = {"typ": 1.0, "bcs": 0.889, "wcs": 1.111}

# Corners of the vbe_spread row (HBT set applied by the bench, R from the corner)
SPREAD_CORNERS = {"typical": "typ", "slow_cold": "bcs", "fast_hot": "wcs"}

# Crossed pairs for the temperature error
CROSSED = {"slow_cold": ("hbt_wcs", "bcs"), "fast_hot": ("hbt_bcs", "wcs")}

RANGES = {"cold": (-40, 35, 6), "mid": (25, 95, 5), "hot": (85, 125, 4)}
TEMPS = sorted(set(range(-40, 126, 5)) | {27})

# Mismatch that compensation does not remove, one sigma
SIGMA_AREA    = 0.10             # every npn13G2 instance
SIGMA_BIAS    = 0.027            # ln of the unit current, bias loop and mirror unit

SPREAD_LIMIT  = 0.667
STRETCH_LIMIT = 0.5

# Units are drawn in rows of 20 instances with a dummy at each end, so a unit
# is a multiple of 10 instances. The vbe_spread deck holds 20 replicas of
# bias (72 HBTs), Q0, groups and ring (90) and the units; 40 instances a unit
# took 3.1 core-minutes a sample, and its budget is 4.
CANDIDATES    = range(10, 101, 10)
ROW           = 20
FIXED_HBTS    = 72 + 90
MINUTES_AT_40 = 3.1
CPU_BUDGET    = 4.0


def corner_params(name):
    text = (MODELS / "cornerHBT.lib").read_text()
    body = re.search(rf"^\.LIB {name}\n(.*?)^\.ENDL", text, re.M | re.S)
    if body is None:
        raise SystemExit(f"cornerHBT.lib has no section {name}")
    params = re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", body.group(1), re.M)
    if not params:
        raise SystemExit(f"section {name} of cornerHBT.lib holds no parameters")
    return params


def unit_current(temp, r_corner, q0_units):
    kelvin = temp + 273.15
    nf = NF * (1 + TNF * (temp - 27))
    nf27 = NF
    return q0_units * MIRROR_UNIT * (kelvin * nf) / (300.15 * nf27) / R_FACTOR[r_corner]


def dvbe(temp):
    kelvin = temp + 273.15
    return NF * (1 + TNF * (temp - 27)) * K_Q * kelvin * math.log(3)


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def deck():
    lines = [
        "Compensation sweep, one Q0 instance and one compensation instance",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        "vbase  base 0     0.6",
        "vq0    base q0    0",
        "vcomp  base comp  0",
        # Self-heating off: a few uW at most, and with it on the sweep of a
        # lone diode finds spurious thermal solutions (bcs, 90 C).
        "xq0    q0   q0   0 0 npn13G2 Nx=1 selft=0",
        f"xcomp  0    comp 0 0 npn13G2 Nx={COMP_NX} selft=0",
        ".control",
    ]
    for name in HBT_SETS:
        lines += [f"alterparam {param}={value}" for param, value in corner_params(name)]
        lines.append("reset")
        for temp in TEMPS:
            top = 0.85 - 0.3 * (temp + 40) / 165
            lines += [f"option temp={temp}", f"dc vbase {top - 0.5:.4f} {top:.4f} 0.25m",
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
    for name in HBT_SETS:
        for temp in TEMPS:
            table = np.loadtxt(OUT / f"{name}_{temp}.dat")
            curves[name, temp] = (table[:, 0], table[:, 1], table[:, 3])
    return curves


# ------------------------------------------------------------------------------
# Q0's Vbe from the current balance
# ------------------------------------------------------------------------------

class Core:
    def __init__(self, curves, q0_units):
        self.curves = curves
        self.q0_units = q0_units

    def vbe(self, hbt, temp, comp, r_corner="typ", q0_scale=1.0, comp_scale=1.0, current_scale=1.0):
        """Vbe of Q0 with comp instances of Nx = 8 on its base."""
        v, i_q0, i_comp = self.curves[hbt, temp]
        total = Q0_INSTANCES * q0_scale * i_q0 + comp * comp_scale * i_comp
        target = unit_current(temp, r_corner, self.q0_units) * current_scale
        if not total[0] < target < total[-1]:
            raise SystemExit(f"unit current outside the sweep at {hbt}, {temp} C")
        return float(np.interp(math.log(target), np.log(total), v))

    def sigma(self, hbt, temp, comp, r_corner="typ"):
        """One sigma of Vbe from Q0's area, the units' area and the unit current."""
        step = 1e-3
        base = self.vbe(hbt, temp, comp, r_corner)
        s_q0 = (self.vbe(hbt, temp, comp, r_corner, q0_scale=1 + step) - base) / step
        s_current = (self.vbe(hbt, temp, comp, r_corner, current_scale=1 + step) - base) / step
        terms = [s_q0 * SIGMA_AREA / math.sqrt(Q0_INSTANCES), s_current * SIGMA_BIAS]
        if comp:
            s_comp = (self.vbe(hbt, temp, comp, r_corner, comp_scale=1 + step) - base) / step
            terms.append(s_comp * SIGMA_AREA / math.sqrt(comp))
        return math.sqrt(sum(term * term for term in terms))

    def total(self, temp, comp, r_corner):
        """Range over the HBT sets of mean +- 3 sigma, as the spread row forms it."""
        highs, lows = [], []
        for hbt in HBT_SETS:
            mean = self.vbe(hbt, temp, comp, r_corner)
            three_sigma = 3 * self.sigma(hbt, temp, comp, r_corner)
            highs.append(mean + three_sigma)
            lows.append(mean - three_sigma)
        return max(highs) - min(lows)

    def spread_ratio(self, comp, temp=27):
        return {corner: self.total(temp, comp, r) / self.total(temp, 0, r)
                for corner, r in SPREAD_CORNERS.items()}

    def crossed_error(self, unit):
        """Per range and crossed pair: worst error over the span, the error at the
        hot end, and the worst with 3 sigma of mismatch added, fit at typical."""
        result = {}
        for name, (low, high, count) in RANGES.items():
            temps = [t for t in TEMPS if low <= t <= high]
            x = [dvbe(t) / self.vbe("hbt_typ", t, count * unit) for t in temps]
            coefficients = np.polyfit(x, temps, 2)
            slope = np.polyder(coefficients)
            for pair, (hbt, r_corner) in CROSSED.items():
                errors, with_mismatch = [], []
                for t in temps:
                    vbe = self.vbe(hbt, t, count * unit, r_corner)
                    x_pair = dvbe(t) / vbe
                    error = float(np.polyval(coefficients, x_pair)) - t
                    per_volt = abs(float(np.polyval(slope, x_pair))) * x_pair / vbe
                    three_sigma = 3 * self.sigma(hbt, t, count * unit, r_corner) * per_volt
                    errors.append(error)
                    with_mismatch.append(error + math.copysign(three_sigma, error))
                result[name, pair] = (max(errors, key=abs), errors[-1], max(with_mismatch, key=abs))
        return result

    def hot_end(self, unit, name, count):
        """Crossed-corner errors at a range's hot end with count units, fit at typical."""
        low, high, _ = RANGES[name]
        temps = [t for t in TEMPS if low <= t <= high]
        x = [dvbe(t) / self.vbe("hbt_typ", t, count * unit) for t in temps]
        coefficients = np.polyfit(x, temps, 2)
        return {pair: float(np.polyval(coefficients, dvbe(high) / self.vbe(hbt, high, count * unit, r_corner))) - high
                for pair, (hbt, r_corner) in CROSSED.items()}

    def fraction(self, temp, comp):
        v, _, i_comp = self.curves["hbt_typ", temp]
        vbe = self.vbe("hbt_typ", temp, comp)
        return comp * float(np.interp(vbe, v, i_comp)) / unit_current(temp, "typ", self.q0_units)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def candidate_rows(core):
    rows = []
    for unit in CANDIDATES:
        ratios = core.spread_ratio(6 * unit)
        errors = core.crossed_error(unit)
        row = {"unit": unit, "area_x_q0": unit * COMP_NX / Q0_INSTANCES,
               "cpu_minutes": spread_minutes(unit),
               "fraction_6_27c": core.fraction(27, 6 * unit),
               "ratio_worst": max(ratios.values())}
        row.update({f"ratio_{corner}": value for corner, value in ratios.items()})
        for (name, pair), (worst, hot_end, with_mismatch) in errors.items():
            row[f"error_{name}_{pair}"] = worst
            row[f"hot_end_{name}_{pair}"] = hot_end
            row[f"mismatch_{name}_{pair}"] = with_mismatch
        row["error_worst"] = max(abs(values[0]) for values in errors.values())
        row["mismatch_worst"] = max(abs(values[2]) for values in errors.values())
        rows.append(row)
    return rows


def hbts(unit):
    """HBTs in one vbe_spread replica."""
    return FIXED_HBTS + 6 * unit + 2 * (6 * unit // ROW)


def spread_minutes(unit):
    return MINUTES_AT_40 * hbts(unit) / hbts(40)


def choose(rows):
    allowed = [row for row in rows
               if row["ratio_worst"] <= SPREAD_LIMIT and row["cpu_minutes"] <= 0.85 * CPU_BUDGET]
    if not allowed:
        raise SystemExit(f"no candidate unit reaches a spread ratio of {SPREAD_LIMIT} within the CPU budget")
    return min(allowed, key=lambda row: row["error_worst"])


def range_rows(core, unit):
    rows = []
    for temp in TEMPS:
        row = {"temp_c": temp, "vbe_off_mv": core.vbe("hbt_typ", temp, 0) * 1e3,
               "spread_off_mv": core.total(temp, 0, "typ") * 1e3}
        for count in (4, 5, 6):
            row[f"ratio_{count}"] = core.total(temp, count * unit, "typ") / core.total(temp, 0, "typ")
            row[f"fraction_{count}"] = core.fraction(temp, count * unit)
        rows.append(row)
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: round(value, 4) if isinstance(value, float) else value
                             for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--q0-units", type=int, default=1, choices=(1, 2),
                        help="mirror units of 0.5 uA feeding Q0")
    parser.add_argument("--unit", type=int, help="instances a unit, instead of the chosen size")
    args = parser.parse_args()

    curves = sweep()
    core = Core(curves, args.q0_units)
    rows = candidate_rows(core)
    chosen = choose(rows)
    unit = args.unit or chosen["unit"]
    stretch = [row["unit"] for row in rows if row["ratio_worst"] <= STRETCH_LIMIT]

    print(f"Q0: {Q0_INSTANCES} instances, {args.q0_units} mirror unit(s), "
          f"{args.q0_units * MIRROR_UNIT * 1e6:.1f} uA at 27 C")
    print(f"R factor bcs {R_FACTOR['bcs']}, wcs {R_FACTOR['wcs']}; sigma of area {SIGMA_AREA} an instance, "
          f"of the unit current {SIGMA_BIAS}")
    print("\nunit  area/Q0  CPU min  Icomp/I  ratio typ  slow_cold  fast_hot  worst   "
          "cold sc/fh      mid sc/fh       hot sc/fh       worst C  +3sigma")
    for row in rows:
        print(f"{row['unit']:4d}  {row['area_x_q0']:7.2f}  {row['cpu_minutes']:7.2f}  {row['fraction_6_27c']:7.3f}"
              f"  {row['ratio_typical']:9.3f}  {row['ratio_slow_cold']:9.3f}  {row['ratio_fast_hot']:8.3f}"
              f"  {row['ratio_worst']:5.3f}"
              + "".join(f"  {row[f'error_{name}_slow_cold']:+6.2f}/{row[f'error_{name}_fast_hot']:+6.2f}"
                        for name in RANGES)
              + f"  {row['error_worst']:6.2f}  {row['mismatch_worst']:6.2f}")
    print(f"\nChosen unit: {chosen['unit']} instances of Nx = {COMP_NX} "
          f"(ratio {chosen['ratio_worst']:.3f}, crossed-corner error {chosen['error_worst']:.2f} C)")
    print("Stretch ratio 0.5 reached from " + (f"{min(stretch)} instances a unit" if stretch else "no candidate"))

    per_temp = range_rows(core, unit)
    print(f"\nUnit of {unit} instances, typical R and HBT set, against temperature:")
    print("T (C)  Vbe off  spread off  ratio 4  ratio 5  ratio 6  Icomp/I 4  Icomp/I 5  Icomp/I 6")
    for row in per_temp:
        print(f"{row['temp_c']:5d}  {row['vbe_off_mv']:7.1f}  {row['spread_off_mv']:10.2f}"
              + "".join(f"  {row[f'ratio_{c}']:7.3f}" for c in (4, 5, 6))
              + "".join(f"  {row[f'fraction_{c}']:9.3f}" for c in (4, 5, 6)))

    print(f"\nCrossed-corner error of the chosen unit by range (worst over the span / at the hot end), C:")
    errors = core.crossed_error(unit)
    for name, (low, high, count) in RANGES.items():
        print(f"  {name:4s} {low:4d} to {high:3d} C, {count} units: "
              + ", ".join(f"{pair} {errors[name, pair][0]:+.2f} / {errors[name, pair][1]:+.2f}"
                          for pair in CROSSED))

    print(f"\nCrossed-corner error at each range's hot end against the unit count, C:")
    for name, (low, high, count) in RANGES.items():
        cells = []
        for candidate in (4, 5, 6):
            errors = core.hot_end(unit, name, candidate)
            cells.append(f"{candidate} units {errors['slow_cold']:+.2f} / {errors['fast_hot']:+.2f}")
        print(f"  {name:4s} at {high:3d} C: " + ", ".join(cells))

    suffix = f"q0_{args.q0_units}"
    write_csv(OUT / f"candidates_{suffix}.csv", rows)
    write_csv(OUT / f"temperature_{suffix}.csv", per_temp)


if __name__ == "__main__":
    main()
