#!/usr/bin/env python3
# ==============================================================================
# comparator.py  --  range comparator offset before and after trim
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The header holds no standard cells, so the output buffer comes from the kit.
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
VTH_V       = 0.6        # threshold pin, Q1's Vbe near the 30 C boundary
SPAN_V      = 0.05       # coarse sweep of vin either side of vth
COARSE_V    = 0.5e-3     # coarse step
FINE_SPAN_V = 1e-3       # fine sweep either side of the coarse crossing
STEP_V      = 10e-6      # fine step, a twentieth of the transition width
WEIGHTS     = (16, 8, 4, 2, 1)
CODE_SHIFT  = 16         # offset binary u = code + 16
SOURCE_OHM  = 1000       # driver resistance of every bench pin


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def bit_source(name, bit):
    """A vddd-level source for one bit of the code in two's complement."""
    word = "(code+32-32*floor((code+32)/32))"
    level = f"(floor({word}/{2 ** bit})-2*floor({word}/{2 ** (bit + 1)}))"
    return f"v{name} {name}_drive 0 {{vddd*{level}}}"


def deck(header, netlist):
    lines = [
        "kilnwatch comparator trim search",
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {ROOT / 'spice/kw_range.spice'}",
        "",
        f".param code=0 cal=1 vth={VTH_V}",
        "",
        "* supplies and pins",
        "vdda   vdda   0 {vdd}",
        "vddd   vddd   0 {vddd}",
        "vvth   vth_drive 0 {vth}",
        "vvin   vin_drive 0 {vth}",
        f"rvth   vth_drive vth {SOURCE_OHM}",
        f"rvin   vin_drive vin {SOURCE_OHM}",
        "",
        "* bias from the generator and its mirror",
        "xbias   ia ib pbias vdda 0 kw_bias",
        "xmirror pbias ia ib 0 0 0 0 0 0 itail 0 vdda kw_mirror",
        "",
        "* A start near pbias keeps most operating points off the transient",
        "* fallback, which doubles the run time.",
        ".nodeset v(pbias)={vdd-0.9}",
        "",
        "* trim code and cal through level shifters",
    ]
    for bit in range(5):
        lines += [bit_source(f"t{bit}", bit),
                  f"rt{bit} t{bit}_drive t{bit}_in {SOURCE_OHM}",
                  f"xup{bit} t{bit}_in t{bit} t{bit}_n vddd vdda 0 kw_level_up"]
    lines += [
        "vcal cal_drive 0 {vddd*cal}",
        f"rcal cal_drive cal_in {SOURCE_OHM}",
        "xupcal cal_in cal cal_n vddd vdda 0 kw_level_up",
        "",
        "* comparator, loaded as in the controller",
        "xrange vin vth cal cal_n t0 t1 t2 t3 t4 t0_n t1_n t2_n t3_n t4_n itail pbias out vdda 0 kw_range",
        "xdown  out out_low vddd 0 kw_level_down",
        "xbuf   decision out_low vddd 0 sg13g2_buf_1",
        "cflop  decision 0 2f",
        "",
        ".control",
        "save v(out) v(decision) v(vdda) v(vddd) v(vin) v(vth)",
        "",
        "* search with both inputs on vth, kept while the decision is low",
        "set u = 0",
        f"foreach weight {' '.join(str(weight) for weight in WEIGHTS)}",
        f"  let trialcode = $u + $weight - {CODE_SHIFT}",
        "  set trial = \"$&trialcode\"",
        "  alterparam code = $trial",
        "  reset",
        "  op",
        "  let outhigh = v(decision) lt 0.5 * v(vddd)",
        "  echo \"sar $weight $trial $&outhigh\"",
        "  if outhigh eq 0",
        f"    let kept = $trial + {CODE_SHIFT}",
        "    set u = \"$&kept\"",
        "  end",
        "end",
        f"let finalcode = $u - {CODE_SHIFT}",
        "set final = \"$&finalcode\"",
        "echo \"final $final\"",
        "",
        "* trip points with vin free",
        "alterparam cal = 0",
    ]
    for name, code in (("before", "0"), ("after", "$final")):
        lines += [
            f"alterparam code = {code}",
            "reset",
            f"dc vvin {VTH_V - SPAN_V:.6f} {VTH_V + SPAN_V:.6f} {COARSE_V:.3e}",
            "let half = 0.5 * v(vdda)[0]",
            "meas dc coarse when v(out)=$&half",
            f"let low = coarse - {FINE_SPAN_V}",
            f"let high = coarse + {FINE_SPAN_V}",
            f"dc vvin $&low $&high {STEP_V:.3e}",
            "let difference = v(vin) - v(vth)",
            "let half = 0.5 * v(vdda)",
            f"wrdata sweep_{name}.txt difference v(out) half",
        ]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Search log
# ------------------------------------------------------------------------------
# Singular matrix and gmin warnings are no failure while the operating point
# recovers, so only errors and aborted analyses are matched.
FAILURE    = re.compile(r"^.*(\berror\b|not found|timestep too small|op failed|aborted).*$", re.M | re.I)
SAR_LINE   = re.compile(r"^sar (\d+) (-?\d+) ([01])$", re.M)
FINAL_LINE = re.compile(r"^final (-?\d+)$", re.M)


def check_log(log):
    failure = FAILURE.search(log)
    if failure:
        raise BenchError(f"ngspice: {failure.group(0).strip()}")


def parse_search(log):
    """The search steps as (weight, trial code, output high) and ngspice's final code."""
    steps = [(int(weight), int(trial), high == "1") for weight, trial, high in SAR_LINE.findall(log)]
    finals = FINAL_LINE.findall(log)
    if len(steps) != len(WEIGHTS) or len(finals) != 1:
        raise BenchError(f"search log has {len(steps)} steps and {len(finals)} final codes")
    return steps, int(finals[0])


def replay_search(steps):
    """The controller's search: set each bit of u, clear it again if the output is high."""
    u = 0
    for (weight, trial, high), expected in zip(steps, WEIGHTS):
        if weight != expected or trial != u + weight - CODE_SHIFT:
            raise BenchError(f"search step {weight} tried code {trial}, expected {u + weight - CODE_SHIFT}")
        if not high:
            u += weight
    return u - CODE_SHIFT


# ------------------------------------------------------------------------------
# Trip point
# ------------------------------------------------------------------------------
def read_sweep(path):
    """Columns of a wrdata file: V(vin) - V(vth), V(out), half of vdda."""
    difference, out, half = [], [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no sweep data: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6:
            raise BenchError(f"{path} line {number} has {len(fields)} columns")
        try:
            difference.append(float(fields[1]))
            out.append(float(fields[3]))
            half.append(float(fields[5]))
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric") from None
    if len(difference) < 3:
        raise BenchError(f"{path} holds {len(difference)} points")
    return difference, out, half[0]


def find_trip(difference, out, threshold):
    """V(vin) - V(vth) where the output rises through threshold, by linear interpolation.

    The output must start low and end high, with exactly one rising crossing.
    """
    if out[0] >= threshold or out[-1] <= threshold:
        raise BenchError(f"output does not rise through {threshold:.3f} V within the sweep")
    crossings = [index for index in range(1, len(out)) if (out[index - 1] < threshold) != (out[index] < threshold)]
    if len(crossings) != 1:
        raise BenchError(f"output crosses {threshold:.3f} V {len(crossings)} times")
    index = crossings[0]
    x0, x1, y0, y1 = difference[index - 1], difference[index], out[index - 1], out[index]
    return x0 + (threshold - y0) * (x1 - x0) / (y1 - y0)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def main():
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from None
    folder = Path(folder)
    (folder / "comparator.sp").write_text(deck(header, netlist))

    run = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "comparator.sp"], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    log = run.stdout
    (folder / "comparator.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode}")
    check_log(log)

    steps, final = parse_search(log)
    replayed = replay_search(steps)
    if replayed != final:
        raise BenchError(f"ngspice ended on code {final}, the search gives {replayed}")

    trips = {}
    for name in ("before", "after"):
        difference, out, half = read_sweep(folder / f"sweep_{name}.txt")
        trips[name] = find_trip(difference, out, half)

    print(f"trim code {final}, trip {trips['before'] * 1e3:+.3f} mV at code 0, {trips['after'] * 1e3:+.3f} mV after")
    print(f"offset_before_mv = {abs(trips['before']) * 1e3:.4f}")
    print(f"offset_after_mv = {abs(trips['after']) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
