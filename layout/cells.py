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
import re
import shutil
import sys
import tempfile
from pathlib import Path

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

# registers the kit's PCell library SG13_dev. Its loader writes and removes a
# preprocessed module of a fixed name in the temporary folder, so two runs at
# once (two fault builds) each get a folder of their own (failure note 8.8).
tempfile.tempdir = tempfile.mkdtemp(prefix="kw_cells_")
try:
    importlib.import_module("sg13g2_pycell_lib")
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None

# ------------------------------------------------------------------------------
# Cells: file name, PCell, parameters
# ------------------------------------------------------------------------------

CELLS = [
    ("npn13G2_nx1", "npn13G2", {"Nx": 1}),
    ("npn13G2_nx8", "npn13G2", {"Nx": 8}),
    ("pmosHV_w10_l20", "pmosHV", {"w": "10u", "l": "20u"}),
    ("ptap1", "ptap1", {"w": "1u", "l": "1u"}),
    ("ntap1", "ntap1", {"w": "1u", "l": "1u"}),
    ("pmos_w10_l4", "pmos", {"w": "10u", "l": "4u", "ng": "1"}),
    ("nmos_w4_l16", "nmos", {"w": "4u", "l": "16u", "ng": "1"}),
    ("nmos_w36_l8_ng9", "nmos", {"w": "36u", "l": "8u", "ng": "9"}),
    ("nmos_w0p5_l10", "nmos", {"w": "0.5u", "l": "10u", "ng": "1"}),
    ("nmosHV_w5p6_l1", "nmosHV", {"w": "5.6u", "l": "1u", "ng": "1"}),
    ("nmosHV_w0p64_l1", "nmosHV", {"w": "0.64u", "l": "1u", "ng": "1"}),
    ("pmosHV_w11_l5", "pmosHV", {"w": "11u", "l": "5u", "ng": "1"}),
    ("pmosHV_w5_l20", "pmosHV", {"w": "5u", "l": "20u", "ng": "1"}),
    ("pmosHV_w20_l20", "pmosHV", {"w": "20u", "l": "20u", "ng": "1"}),
    ("rhigh_w0p5_l34", "rhigh", {"w": "0.5u", "l": "34u", "b": "0"}),
    ("rhigh_w0p5_l24", "rhigh", {"w": "0.5u", "l": "24u", "b": "0"}),
    ("cmim_w39p1", "cmim", {"w": "39.1u", "l": "39.1u"}),
    ("pmosHV_w2_l6", "pmosHV", {"w": "2u", "l": "6u", "ng": "1"}),
    ("pmosHV_w3p36_l20", "pmosHV", {"w": "3.36u", "l": "20u", "ng": "1"}),
    ("pmosHV_w3p64_l20", "pmosHV", {"w": "3.64u", "l": "20u", "ng": "1"}),
    ("nmosHV_w10_l1", "nmosHV", {"w": "10u", "l": "1u", "ng": "1"}),
    ("rhigh_w0p5_l267p5", "rhigh", {"w": "0.5u", "l": "267.5u", "b": "0"}),
    ("pmos_w3_l2", "pmos", {"w": "3u", "l": "2u"}),
    ("nmos_w0p5_l4", "nmos", {"w": "0.5u", "l": "4u"}),
    ("nmos_w0p84_l2", "nmos", {"w": "0.84u", "l": "2u"}),
    ("nmosHV_w2_l1", "nmosHV", {"w": "2u", "l": "1u"}),
    ("nmosHV_w1_l0p45", "nmosHV", {"w": "1u", "l": "0.45u"}),
    ("pmosHV_w1_l0p4", "pmosHV", {"w": "1u", "l": "0.4u"}),
    ("rppd_w1_l49p77", "rppd", {"w": "1u", "l": "49.77u", "b": "0"}),
    ("rsil_w0p5_l20p38", "rsil", {"w": "0.5u", "l": "20.38u", "b": "0"}),
    ("rhigh_w2_l5p615", "rhigh", {"w": "2u", "l": "5.615u", "b": "0"}),
    ("pmosHV_w2_l4", "pmosHV", {"w": "2u", "l": "4u", "ng": "1"}),
    ("pmosHV_w0p45_l2", "pmosHV", {"w": "0.45u", "l": "2u", "ng": "1"}),
    ("nmosHV_w0p45_l150", "nmosHV", {"w": "0.45u", "l": "150u", "ng": "1"}),
    ("nmosHV_w0p45_l2", "nmosHV", {"w": "0.45u", "l": "2u", "ng": "1"}),
    ("nmosHV_w1_l2", "nmosHV", {"w": "1u", "l": "2u", "ng": "1"}),
    ("cmim_w10", "cmim", {"w": "10u", "l": "10u"}),
]


# Every resistor of a netlist in spice/ has its cell too, whatever its size,
# so a changed segment is drawn from its own PCell by the next make layout.
RESISTOR = re.compile(r"^X\S*(?:\s+\S+){3}\s+(rppd|rsil|rhigh)\s+w=(\S+)\s+l=(\S+)", re.M | re.I)


def resistor_cells(spice_dir):
    cells = {}
    for netlist in sorted(spice_dir.glob("*.spice")):
        for model, w, l in RESISTOR.findall(netlist.read_text()):
            name = f"{model}_w{w[:-1]}_l{l[:-1]}".replace(".", "p")
            cells[name] = (name, model, {"w": w, "l": l, "b": "0"})
    return list(cells.values())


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
    listed = {file_name for file_name, _, _ in CELLS}
    spice_dir = Path(__file__).resolve().parent.parent / "spice"
    extra = [cell for cell in resistor_cells(spice_dir) if cell[0] not in listed]
    for file_name, pcell, params in CELLS + extra:
        write(out_dir, file_name, pcell, params)


if __name__ == "__main__":
    main()
