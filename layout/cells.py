#!/usr/bin/env python3
# ==============================================================================
# cells.py  --  kit device cells for the drawn blocks
# ==============================================================================
"""$PYTHON_EXE layout/cells.py OUTDIR

Writes each kit device cell that draw.py places, one PCell a file, because
IHP's PCells are only reliable when they are written one at a time.
"""

import importlib
import os
import sys
from pathlib import Path

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

# the import registers the library SG13_dev
importlib.import_module("sg13g2_pycell_lib")

# ------------------------------------------------------------------------------
# Cells: file name, PCell, parameters
# ------------------------------------------------------------------------------

CELLS = [
    ("npn13G2_nx1", "npn13G2", {"Nx": 1}),
    ("npn13G2_nx8", "npn13G2", {"Nx": 8}),
    ("pmosHV_w10_l20", "pmosHV", {"w": "10u", "l": "20u"}),
    ("ptap1", "ptap1", {"w": "1u", "l": "1u"}),
    ("ntap1", "ntap1", {"w": "1u", "l": "1u"}),
    ("pmos_w3_l2", "pmos", {"w": "3u", "l": "2u"}),
    ("nmos_w0p5_l4", "nmos", {"w": "0.5u", "l": "4u"}),
    ("nmos_w0p84_l2", "nmos", {"w": "0.84u", "l": "2u"}),
    ("nmosHV_w2_l1", "nmosHV", {"w": "2u", "l": "1u"}),
    ("nmosHV_w1_l0p45", "nmosHV", {"w": "1u", "l": "0.45u"}),
    ("pmosHV_w1_l0p4", "pmosHV", {"w": "1u", "l": "0.4u"}),
]


def write(out_dir, file_name, pcell, params):
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"the kit has no PCell {pcell}")
    device.name = file_name
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(out_dir / f"{file_name}.gds"), options)


def main():
    out_dir = Path(sys.argv[1])
    out_dir.mkdir(parents=True, exist_ok=True)
    for file_name, pcell, params in CELLS:
        write(out_dir, file_name, pcell, params)


if __name__ == "__main__":
    main()
