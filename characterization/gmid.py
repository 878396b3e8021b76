#!/usr/bin/env python3
# ==============================================================================
# gmid.py  --  gm/ID tables from the kit's MOS models
# ==============================================================================
"""Writes build/gmid/DEVICE.csv: per length, Vgs against ID/W, gm/ID and gds/ID.

Run as `python3 characterization/gmid.py [--corner tt] [--temp 27]`.
"""

import argparse
import csv
import os
import subprocess
from pathlib import Path

import numpy as np

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
ROOT = Path(__file__).resolve().parents[1]

# device  polarity  Vds magnitude  lengths in um
DEVICES = {
    "sg13_lv_nmos": (+1, 0.6, [0.13, 0.5, 1.0, 2.0, 4.0]),
    "sg13_lv_pmos": (-1, 0.6, [0.13, 0.5, 1.0, 2.0, 4.0]),
    "sg13_hv_nmos": (+1, 0.9, [0.45, 1.0, 2.0, 5.0, 10.0]),
    "sg13_hv_pmos": (-1, 0.9, [0.4, 1.0, 2.0, 5.0, 10.0, 20.0]),
}
WIDTH_UM = 10.0
VGS_STEP = 0.005
VDS_DELTA = 0.01


def deck(device, polarity, vds, length_um, corner, temp, out):
    sign = "" if polarity > 0 else "-"
    lib = "cornerMOSlv.lib" if "_lv_" in device else "cornerMOShv.lib"
    width = WIDTH_UM * 1e-6
    junction = f"as={width * 0.3e-6:.3e} ad={width * 0.3e-6:.3e} ps={2 * (width + 0.3e-6):.3e} pd={2 * (width + 0.3e-6):.3e}"
    return f"""gm/ID sweep {device} L={length_um}u
.lib {MODELS}/models/{lib} mos_{corner}
.temp {temp}
vg g 0 0
vd d 0 {sign}{vds}
vd2 d2 0 {sign}{vds + VDS_DELTA}
xm1 d g 0 0 {device} w={WIDTH_UM}u l={length_um}u {junction}
xm2 d2 g 0 0 {device} w={WIDTH_UM}u l={length_um}u {junction}
.dc vg 0 {sign}1.2 {sign}{VGS_STEP}
.control
run
wrdata {out} i(vd) i(vd2)
.endc
.end
"""


def sweep(device, corner, temp, folder):
    polarity, vds, lengths = DEVICES[device]
    rows = []
    for length_um in lengths:
        stem = folder / f"{device}_{length_um}"
        Path(f"{stem}.sp").write_text(deck(device, polarity, vds, length_um, corner, temp, f"{stem}.dat"))
        subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, check=True, capture_output=True, timeout=300)
        data = np.loadtxt(f"{stem}.dat")
        vgs, drain, drain2 = np.abs(data[:, 0]), np.abs(data[:, 1]), np.abs(data[:, 3])
        gm = np.gradient(drain, vgs)
        gds = (drain2 - drain) / VDS_DELTA
        for index in range(1, len(vgs)):
            if drain[index] <= 1e-15:
                continue
            rows.append({
                "l_um": length_um,
                "vgs_v": round(vgs[index], 4),
                "id_per_w_ua_um": drain[index] / WIDTH_UM * 1e6,
                "gm_id": gm[index] / drain[index],
                "gds_id": gds[index] / drain[index],
            })
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--out", default=str(ROOT / "build/gmid"))
    options = parser.parse_args()

    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))

    for device in DEVICES:
        rows = sweep(device, options.corner, options.temp, folder)
        if not rows:
            raise SystemExit(f"{device}: the sweep gave no current")
        with open(folder / f"{device}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        print(f"{device}: {len(rows)} points -> {folder / (device + '.csv')}")


if __name__ == "__main__":
    main()
