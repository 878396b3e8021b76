#!/usr/bin/env python3
# ==============================================================================
# trim_lsb.py  --  trim DAC step and range against temperature
# ==============================================================================
"""Prints the trim step (mV a code) and the trip points at the end codes of
kw_comparator with kw_trim_dac, at the locked corners and four temperatures.
Run as `python3 characterization/trim_lsb.py` (or `make trim-lsb`).

pbias comes from a mirror-unit diode fed an ideal PTAT current of 0.5 uA at
27 C, which is what kw_bias delivers, so that the step is seen without the
bias loop's operating point. No mismatch is drawn.
"""

import os
import re
import subprocess
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
ROOT = Path(__file__).resolve().parents[1]

# name       mos  res  hbt  vdd
CORNERS = {
    "typical":   ("tt", "typ", "typ", 1.8),
    "slow_cold": ("ss", "bcs", "wcs", 1.62),
    "fast_hot":  ("ff", "wcs", "bcs", 1.98),
}
TEMPS = (-40, 27, 90, 125)
CODES = (-16, -8, 7, 15)
VTH_V = 0.6
SPAN_V = 0.03
STEP_V = 20e-6


def bit_sources(vdd):
    lines = []
    for bit in range(5):
        word = "(code+32-32*floor((code+32)/32))"
        level = f"(floor({word}/{2 ** bit})-2*floor({word}/{2 ** (bit + 1)}))"
        lines += [f"vt{bit} t{bit} 0 {{{vdd}*{level}}}", f"vt{bit}n t{bit}_n 0 {{{vdd}*(1-{level})}}"]
    return "\n".join(lines)


def deck(corner):
    mos, res, hbt, vdd = CORNERS[corner]
    control = []
    for temp in TEMPS:
        for code in CODES:
            control += [f"alterparam code = {code}", "reset", f"option temp = {temp}",
                        f"dc vvin {VTH_V - SPAN_V} {VTH_V + SPAN_V} {STEP_V}",
                        f"meas dc trip when v(out)={vdd / 2} rise=1",
                        f"let tripmv = (trip - {VTH_V}) * 1000",
                        f"echo \"trip {temp} {code} $&tripmv\""]
    return f"""trim step of kw_trim_dac at {corner}
.lib {MODELS}/models/cornerMOSlv.lib mos_{mos}
.lib {MODELS}/models/cornerMOShv.lib mos_{mos}
.lib {MODELS}/models/cornerRES.lib res_{res}
.lib {MODELS}/models/cornerCAP.lib cap_typ
.lib {MODELS}/models/cornerHBT.lib hbt_{hbt}
.include {ROOT}/spice/kw_comparator.spice
.include {ROOT}/spice/kw_trim_dac.spice
.option method=gear reltol=1e-4
.param code=0

* supply, PTAT reference and the comparator tail unit
vdda  vdda 0 {vdd}
bref  pbias 0 I=0.5u*(temper+273.15)/300.15
xref  pbias pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u
xtail itail pbias vdda vdda sg13_hv_pmos w=10u l=20u as=4p ad=4p ps=20.8u pd=20.8u

* inputs and code at vdda levels
vvth  vth 0 {VTH_V}
vvin  vin 0 {VTH_V}
vcal  cal 0 0
vcaln cal_n 0 {vdd}
{bit_sources(vdd)}

xcomp vin vth cal cal_n itail pbias trim_up trim_down out vdda 0 kw_comparator
xtrim t0 t1 t2 t3 t4 t0_n t1_n t2_n t3_n t4_n pbias trim_up trim_down vdda 0 kw_trim_dac

.control
{chr(10).join(control)}
.endc
.end
"""


def main():
    folder = ROOT / "build/trim_lsb"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))
    print(f"{'corner':<10} {'temp':>5} {'lsb_mv':>7} {'trip_-16_mv':>12} {'trip_15_mv':>11}")
    for corner in CORNERS:
        (folder / f"{corner}.sp").write_text(deck(corner))
        run = subprocess.run(["ngspice", "-b", f"{corner}.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                             env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        (folder / f"{corner}.log").write_text(run.stdout + run.stderr)
        trips = {(float(temp), int(code)): float(value)
                 for temp, code, value in re.findall(r"^trip (\S+) (\S+) (\S+)$", run.stdout, re.M)}
        if len(trips) != len(TEMPS) * len(CODES):
            raise SystemExit(f"{corner}: {len(trips)} of {len(TEMPS) * len(CODES)} trip points, see {folder}/{corner}.log")
        for temp in TEMPS:
            step = (trips[(temp, -8)] - trips[(temp, 7)]) / 15
            print(f"{corner:<10} {temp:>5} {step:>7.3f} {trips[(temp, -16)]:>12.2f} {trips[(temp, 15)]:>11.2f}")


if __name__ == "__main__":
    main()
