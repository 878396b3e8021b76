#!/usr/bin/env python3
# ==============================================================================
# lookup.py  --  size a MOS from the gm/ID tables
# ==============================================================================
"""python3 characterization/lookup.py DEVICE L_UM GM_ID [ID_UA]

Prints Vgs, ID/W and gds/ID at that length and gm/ID, and the width for ID_UA.
"""

import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def table(device, length_um):
    path = ROOT / "build/gmid" / f"{device}.csv"
    if not path.exists():
        raise SystemExit(f"{path} is missing: run `make gmid` first")
    rows = [row for row in csv.DictReader(open(path)) if abs(float(row["l_um"]) - length_um) < 1e-6]
    if not rows:
        raise SystemExit(f"{device} has no sweep at L = {length_um} um")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def at_gm_id(device, length_um, gm_id):
    sweep = table(device, length_um)
    # gm/ID falls with Vgs above weak inversion, so search that branch
    peak = int(np.argmax(sweep["gm_id"]))
    falling = slice(peak, None)
    if not sweep["gm_id"][falling].min() <= gm_id <= sweep["gm_id"][peak]:
        raise SystemExit(f"gm/ID {gm_id} is outside {sweep['gm_id'][falling].min():.1f} to {sweep['gm_id'][peak]:.1f}")
    order = np.argsort(sweep["gm_id"][falling])
    pick = lambda key: float(np.interp(gm_id, sweep["gm_id"][falling][order], sweep[key][falling][order]))
    return {"vgs_v": pick("vgs_v"), "id_per_w_ua_um": pick("id_per_w_ua_um"), "gds_id": pick("gds_id")}


def main():
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    device, length_um, gm_id = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    point = at_gm_id(device, length_um, gm_id)
    print(f"{device} L={length_um}u gm/ID={gm_id}: Vgs={point['vgs_v']:.3f} V  ID/W={point['id_per_w_ua_um']:.4g} uA/um  "
          f"gds/ID={point['gds_id']:.3g} 1/V  intrinsic gain={gm_id / point['gds_id']:.0f}")
    if len(sys.argv) > 4:
        print(f"W for {sys.argv[4]} uA: {float(sys.argv[4]) / point['id_per_w_ua_um']:.3g} um")


if __name__ == "__main__":
    main()
