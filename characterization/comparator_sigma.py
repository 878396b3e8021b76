#!/usr/bin/env python3
# ==============================================================================
# comparator_sigma.py  --  comparator input offset spread by mismatch
# ==============================================================================
"""Prints the mean and sigma of the input offset of kw_comparator over 300
mismatch samples at the typical corner (seed 1), for each netlist given.
Run as `python3 characterization/comparator_sigma.py NETLIST...` (or `make
comparator-sigma`, which gives the schematic and the netlist extracted by
`signoff run signoff/kw_comparator.toml`).

Each sample is one comparator instance on its own ideal 0.5 uA tail, and all
share one DC sweep of vin. The trip point is where out crosses half the
supply.
"""

import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
ROOT = Path(__file__).resolve().parents[1]

SAMPLES = 300
SEED = 1
VDD_V = 1.8
VTH_V = 0.6
SPAN_V = 0.015
STEP_V = 20e-6


def deck(netlist):
    samples = []
    for index in range(SAMPLES):
        samples += [f"it{index} vdda t{index} 0.5u",
                    f"xc{index} vin vth cal cal_n t{index} pbias up{index} down{index} out{index} vdda 0 kw_comparator"]
    saves = " ".join(f"v(out{index})" for index in range(SAMPLES))
    measures = "\n".join(f"meas dc trip{index} find v(vin) when v(out{index})={VDD_V / 2}" for index in range(SAMPLES))
    return f"""input offset of {SAMPLES} kw_comparator samples
.lib {MODELS}/models/cornerMOSlv.lib mos_tt_mismatch
.lib {MODELS}/models/cornerMOShv.lib mos_tt_mismatch
.lib {MODELS}/models/cornerRES.lib res_typ
.lib {MODELS}/models/cornerCAP.lib cap_typ
.include {netlist}
.option seed={SEED}
.temp 27

* supply, shared mirror reference and inputs
vdda  vdda 0 {VDD_V}
iref  pbias 0 0.5u
xref  pbias pbias vdda vdda sg13_hv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vvth  vth 0 {VTH_V}
vvin  vin 0 {VTH_V}
vcal  cal 0 0
vcaln cal_n 0 {VDD_V}

{chr(10).join(samples)}

.control
save v(vin) {saves}
dc vvin {VTH_V - SPAN_V} {VTH_V + SPAN_V} {STEP_V}
{measures}
.endc
.end
"""


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: comparator_sigma.py NETLIST...")
    folder = ROOT / "build/comparator_sigma"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))
    print(f"{'netlist':<60} {'samples':>7} {'mean_mv':>8} {'sigma_mv':>8}")
    for index, netlist in enumerate(sys.argv[1:]):
        stem = f"run{index}"
        (folder / f"{stem}.sp").write_text(deck(Path(netlist).resolve()))
        run = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True, text=True, timeout=1800,
                             env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        (folder / f"{stem}.log").write_text(run.stdout + run.stderr)
        offsets = [(float(value) - VTH_V) * 1000 for value in re.findall(r"^trip\d+\s+=\s+(\S+)", run.stdout, re.M)]
        if len(offsets) != SAMPLES:
            raise SystemExit(f"{netlist}: {len(offsets)} of {SAMPLES} trip points, see {folder}/{stem}.log")
        print(f"{netlist:<60} {SAMPLES:>7} {statistics.mean(offsets):>8.2f} {statistics.stdev(offsets):>8.2f}")


if __name__ == "__main__":
    main()
