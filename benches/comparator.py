#!/usr/bin/env python3
# ==============================================================================
# comparator.py  --  range comparator offset before and after trim
# ==============================================================================

import math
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
SPAN_V      = 0.02       # sweep of vin either side of vth, past the +-15 mV trim range
STEP_V      = 25e-6      # a twelfth of the transition width
WEIGHTS     = (16, 8, 4, 2, 1)
CODE_SHIFT  = 16         # offset binary u = code + 16
SOURCE_OHM  = 1000       # driver resistance of every bench pin

# One mirror unit carries 0.5 uA at 27 C and follows T. The window takes the
# resistor corners and the supply; a dead loop carries nanoamperes.
UNIT_A      = 0.5e-6
UNIT_LOW    = 0.6
UNIT_HIGH   = 1.6
UNIT_SPREAD = 1e-4       # largest change of the unit between analyses at one temperature, all on one pbias
TEMP_STEP   = 10         # C, largest temperature step of a continuation
CAL_OPEN_V  = 0.01       # V, largest cal drive in a sweep that the trip finder reads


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


# Starting guess of the loop at the generator's first operating point, which
# is always at the corner's temperature: Qa's and Qb's diode voltages from the
# typical-corner solution at 27 C, moved by their slopes between -40 and
# 125 C (failure note 8.7). A guess only: the loop then solves
# free, and the mirror unit's check catches a wrong state.
LOOP_GUESS = {"v(ia)": (0.603, -1.53e-3), "v(ib)": (0.603, -1.53e-3), "v(xbias.xleaf.nqb)": (0.519, -1.80e-3)}


def loop_nodesets(temp):
    guesses = " ".join(f"{node}={volts + slope * (temp - 27):.4f}" for node, (volts, slope) in LOOP_GUESS.items())
    return [f".nodeset v(pbias)={{vdd-0.9}} {guesses}",
            ".nodeset v(xbias.xleaf.sense)={vdd} v(xbias.xleaf.kick)=0"]


def netlist_lines(title, header, netlist, vth, temp):
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {STDCELLS}",
        f".include {ROOT / 'spice/kw_ptat.spice'}",
        f".include {ROOT / 'spice/kw_range.spice'}",
        "",
        f".param code=0 cal=1 vth={vth}",
        "",
        "* supplies and pins",
        "vdda   vdda   0 {vdd}",
        "vddd   vddd   0 {vddd}",
        "vvth   vth_drive 0 {vth}",
        "vvin   vin_drive 0 {vth}",
        f"rvth   vth_drive vth {SOURCE_OHM}",
        f"rvin   vin_drive vin {SOURCE_OHM}",
        "",
        "* bias from the generator and its mirror; one spare unit is read",
        "* The generator runs in the first analysis at each temperature (hold = 0).",
        "* pbias drives only gates, so every later analysis at that temperature",
        "* holds pbias at the generator's value (hold = 1), to 0.1 nV in two",
        "* parameters of six digits: the same currents, without the loop's slow",
        "* Newton iterations, which took most of the run time (failure note 8.5).",
        ".param hold=0 pbias_high=0 pbias_low=0",
        ".if (hold == 0)",
        "xbias   ia ib pbias vdda 0 kw_ptat",
        "* A start near the loop's solution keeps the generator's operating points",
        "* off the transient fallback, which doubles their run time or fails.",
        *loop_nodesets(temp),
        ".else",
        "vhold   pbias 0 {pbias_high*1e-4 + pbias_low*1e-10}",
        ".endif",
        "xmirror pbias ia ib unit 0 0 0 0 0 itail 0 vdda kw_mirror",
        "vunit   unit 0 0",
        "btemp   tcel 0 v=temper",
        "",
        "* The bias loop's nodes move slowly under Newton. With the default 100",
        "* and 50 iterations an operating point fell back to ngspice's transient",
        "* one, whose short ramp left the loop unsettled (unit 4 % off at -40 C",
        "* and 27 % off at 125 C in a temperature sweep). At a held pbias the",
        "* first Newton pass of an operating point ends unconverged, and dynamic",
        "* gmin stepping solves it, so that pass gets the default 100 iterations",
        "* (failure note 8.7). The generator's operating point skips that pass",
        "* (noopiter): its dummy HBTs, all terminals at vss, can put a NaN into",
        "* the first Newton pass of an operating point that starts from zero.",
        ".if (hold == 0)",
        ".option itl1=1000 itl2=1000 noopiter",
        ".else",
        ".option itl1=100 itl2=1000",
        ".endif",
        "",
        "* pbias drives only gates, so the generator's analysis leaves out the",
        "* comparator, its DAC and the level shifters and takes the mirror's tail",
        "* unit to ground. With them in, its operating point took 11,664 Newton",
        "* iterations and 34 s, against 2,256 and 3 s without (failure note 8.7).",
        ".if (hold == 0)",
        "vtail   itail 0 0",
        ".else",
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
        ".endif",
        "",
        ".control",
        "save v(out) v(decision) v(vdda) v(vddd) v(vin) v(vth) v(pbias) v(tcel) v(cal_drive) i(vunit)",
    ]
    return lines


def restart(code, temp=None):
    """Reload the circuit at a code; ngspice forgets an option temp on reset."""
    lines = [f"alterparam code = {code}", "reset"]
    if temp is not None:
        lines.append(f"option temp = {temp}")
    return lines


def settle(temp, start_temp=None):
    """An operating point at temp, and the index of its point in the analysis ("" for an op).

    With start_temp, the point is reached by a DC sweep of the temperature in
    steps of at most TEMP_STEP, each point starting from the last one.
    """
    if start_temp is None or start_temp == temp:
        return ["op"], ""
    steps = max(1, math.ceil(abs(temp - start_temp) / TEMP_STEP))
    # A step rounded away from zero leaves the end point out of the sweep
    # (-9.57143 from 27 stops at -30.4 C), so it is cut toward zero.
    step = math.trunc((temp - start_temp) / steps * 1e6) / 1e6
    return [f"dc temp {start_temp:g} {temp:g} {step:.10g}",
            "let last = length(v(pbias)) - 1"], "[$&last]"


def bias_check(label, temp, index=""):
    """Print the temperature asked, the one simulated, and the spare mirror unit's current
    over the last analysis or at one of its points."""
    if index:
        lines = [f"let unitlow = i(vunit){index}", "let unithigh = unitlow", f"let tempnow = v(tcel){index}"]
    else:
        lines = ["let unitlow = vecmin(i(vunit))", "let unithigh = vecmax(i(vunit))", "let tempnow = vecmax(v(tcel))"]
    return lines + [f"echo \"bias {label} {temp:g} $&tempnow $&unitlow $&unithigh\""]


def generator_lines(label, temp, start_temp=None):
    """The generator's operating point at temp, code 0 and cal closed, whose pbias
    every later analysis holds until the next call.

    pbias is split at 0.1 mV into two parameters, as ngspice prints six digits.
    """
    analysis, index = settle(temp, start_temp)
    return [
        "alterparam hold = 0",
        "alterparam cal = 1",
        *restart(0),
        *analysis,
        *bias_check(label, temp, index),
        f"let pbiashigh = floor(v(pbias){index} * 1e4)",
        f"let pbiaslow = (v(pbias){index} * 1e4 - pbiashigh) * 1e6",
        "alterparam pbias_high = $&pbiashigh",
        "alterparam pbias_low = $&pbiaslow",
        "alterparam hold = 1",
    ]


def search_lines(temp, label="sar", set_temp=False):
    """The controller's search with both inputs on vth: set each bit, clear it again while the decision is high."""
    return [
        "alterparam cal = 1",
        "set u = 0",
        f"foreach weight {' '.join(str(weight) for weight in WEIGHTS)}",
        f"  let trialcode = $u + $weight - {CODE_SHIFT}",
        "  set trial = \"$&trialcode\"",
        *("  " + line for line in restart("$trial", temp if set_temp else None)),
        "  op",
        "  let outhigh = v(decision) lt 0.5 * v(vddd)",
        f"  echo \"{label} $weight $trial $&outhigh\"",
        *("  " + line for line in bias_check(f"{label}$weight", temp)),
        "  if outhigh eq 0",
        f"    let kept = $trial + {CODE_SHIFT}",
        "    set u = \"$&kept\"",
        "  end",
        "end",
        f"let finalcode = $u - {CODE_SHIFT}",
        "set final = \"$&finalcode\"",
        f"echo \"{label}final $final\"",
    ]


def trip_lines(name, code, temp, vth, set_temp=False):
    """One DC sweep of vin with cal open, written for the trip finder.

    It starts from an operating point far below the trip, which keeps it off
    the steep part of the transfer.
    """
    return [
        "alterparam cal = 0",
        *restart(code, temp if set_temp else None),
        f"dc vvin {vth - SPAN_V:.6f} {vth + SPAN_V:.6f} {STEP_V:.3e}",
        *bias_check(name, temp),
        "let difference = v(vin) - v(vth)",
        "let half = 0.5 * v(vdda)",
        f"wrdata sweep_{name}.txt difference v(out) half v(cal_drive)",
    ]


def deck(header, netlist, temp):
    lines = netlist_lines("kilnwatch comparator trim search", header, netlist, VTH_V, temp)
    lines += ["", "* the generator's bias, held from here on"]
    lines += generator_lines("generator", temp)
    lines += ["", "* search with both inputs on vth"]
    lines += search_lines(temp)
    lines += ["", "* trip points with vin free"]
    lines += trip_lines("before", "0", temp, VTH_V)
    lines += trip_lines("after", "$final", temp, VTH_V)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------
# Singular matrix and gmin warnings are no failure while the operating point
# recovers, so only errors and aborted analyses are matched. The sparse
# solver's missing pivot comes with a singular matrix in the same way, and is
# dropped before the match.
FAILURE    = re.compile(r"^.*(\berror\b|not found|timestep too small|op failed|aborted).*$", re.M | re.I)
PIVOT      = re.compile(r"^Warning: spfactor\.c, \d+, Pivot for step = \d+ not found$", re.M)
FALLBACK   = re.compile(r"^Note: Transient op started", re.M)
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BIAS_LINE  = re.compile(rf"^bias (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})$", re.M)
TEMP_MATCH = 0.01        # C, largest gap between the temperature asked and the one simulated


def check_log(log):
    failure = FAILURE.search(PIVOT.sub("", log))
    if failure:
        raise BenchError(f"ngspice: {failure.group(0).strip()}")


def fallbacks(log):
    """Operating points that converged only by ngspice's transient fallback."""
    return len(FALLBACK.findall(log))


def parse_search(log, label="sar"):
    """The search steps as (weight, trial code, output high) and ngspice's final code."""
    steps = [(int(weight), int(trial), high == "1")
             for weight, trial, high in re.findall(rf"^{label} (\d+) (-?\d+) ([01])$", log, re.M)]
    finals = re.findall(rf"^{label}final (-?\d+)$", log, re.M)
    if len(steps) != len(WEIGHTS) or len(finals) != 1:
        raise BenchError(f"search {label} has {len(steps)} steps and {len(finals)} final codes in the log")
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


def searched_code(log, label="sar"):
    steps, final = parse_search(log, label)
    replayed = replay_search(steps)
    if replayed != final:
        raise BenchError(f"ngspice ended search {label} on code {final}, its steps give {replayed}")
    return final


# ------------------------------------------------------------------------------
# Bias current
# ------------------------------------------------------------------------------
def parse_bias(log):
    """{label: (temperature, lowest unit current, highest unit current)} in the order printed."""
    found = {}
    for label, temp, simulated, low, high in BIAS_LINE.findall(log):
        if label in found:
            raise BenchError(f"bias {label} is printed twice")
        if abs(float(simulated) - float(temp)) > TEMP_MATCH:
            raise BenchError(f"bias {label} was simulated at {float(simulated):g} C, not at {float(temp):g} C")
        found[label] = (float(temp), float(low), float(high))
    return found


def unit_expected(temp):
    return UNIT_A * (temp + 273.15) / 300.15


def check_bias(bias, expected_labels):
    """Every analysis ran on a live PTAT loop: the spare unit near its PTAT value and steady at one temperature."""
    missing = [label for label in expected_labels if label not in bias]
    if missing:
        raise BenchError(f"no bias current for {', '.join(missing)}")
    by_temp = {}
    for label, (temp, low, high) in bias.items():
        expected = unit_expected(temp)
        if not UNIT_LOW * expected <= low <= high <= UNIT_HIGH * expected:
            raise BenchError(f"bias loop dead or off at {label}: mirror unit {low * 1e9:.1f} to {high * 1e9:.1f} nA, "
                             f"expected about {expected * 1e9:.0f} nA at {temp:g} C")
        by_temp.setdefault(temp, []).extend((low, high))
    for temp, currents in by_temp.items():
        if max(currents) > (1 + UNIT_SPREAD) * min(currents):
            raise BenchError(f"mirror unit moved from {min(currents) * 1e9:.1f} to {max(currents) * 1e9:.1f} nA "
                             f"between analyses at {temp:g} C")
    return {temp: sum(currents) / len(currents) for temp, currents in by_temp.items()}


def search_labels(label="sar"):
    return [f"{label}{weight}" for weight in WEIGHTS]




# ------------------------------------------------------------------------------
# Trip point
# ------------------------------------------------------------------------------
def read_sweep(path):
    """A wrdata file of one sweep with cal open: V(vin) - V(vth), V(out), half of vdda.

    Every row must have cal open (its last column).
    """
    difference, out, half, cal = [], [], [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no sweep data: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 8:
            raise BenchError(f"{path} line {number} has {len(fields)} columns")
        try:
            difference.append(float(fields[1]))
            out.append(float(fields[3]))
            half.append(float(fields[5]))
            cal.append(float(fields[7]))
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric") from None
    driven = [level for level in cal if abs(level) > CAL_OPEN_V]
    if driven:
        raise BenchError(f"{path}: {len(driven)} rows of the sweep have cal driven")
    if len(cal) < 3:
        raise BenchError(f"{path} holds {len(cal)} points with cal open")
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


def trip_point(folder, name):
    return find_trip(*read_sweep(Path(folder) / f"sweep_{name}.txt"))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def environment():
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set") from None
    return header, netlist, Path(folder)


def corner_temp():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a number") from None


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    log = run.stdout
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode}")
    check_log(log)
    return log


def main():
    header, netlist, folder = environment()
    temp = corner_temp()
    log = simulate(folder, "comparator", deck(header, netlist, temp))

    check_bias(parse_bias(log), ["generator"] + search_labels() + ["before", "after"])
    final = searched_code(log)
    trips = {name: trip_point(folder, name) for name in ("before", "after")}

    print(f"trim code {final}, trip {trips['before'] * 1e3:+.3f} mV at code 0, {trips['after'] * 1e3:+.3f} mV after, "
          f"{fallbacks(log)} operating points by transient fallback")
    print(f"offset_before_mv = {abs(trips['before']) * 1e3:.4f}")
    print(f"offset_after_mv = {abs(trips['after']) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
