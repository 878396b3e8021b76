#!/usr/bin/env python3
# ==============================================================================
# error_model.py  --  error model against the transistors, one corner and sample
# ==============================================================================
"""Operating points of bias, mirror and core at -40, 27 and 125 C give the
model its parameters and the transistors' Vbe. The model then predicts Vbe
at every count of compensation units and temperature, and the temperature
read-out with the committed coefficients gives the error over -40 to 125 C.

Prints vbe_error_mv, dvbe_error_mv and temp_error_c, the same error after a
one-point trim with the compensation on and off, and the rotated pair's
ratio term, and writes model.json in the run folder for the coefficient fit.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from comparator import BenchError, environment  # noqa: E402
from model import equations, readout, trim  # noqa: E402


# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
TEMPS       = (27, -40, 125)        # C, tnom first: the parameters come from it
NOM         = 27
SOURCE_OHM  = 1000                  # control pins through a level shifter's output
TEMP_MATCH  = 0.01                  # K, simulated against asked temperature
STEP        = 0.5e-6                # s, largest time step
RAMP        = 10e-6                 # s, supply and controls rise together
EDGE        = 15e-6                 # s, a unit group switched in
PHASE_EDGE  = 1e-6                  # s, a rotation step
SETTLE_LOOK = 5e-6                  # s, settling is judged over this time before a reading
SETTLE_V    = 20e-6                 # V, largest drift of an output over SETTLE_LOOK

# Units are only switched in, one group after the other, because released
# tie nodes recharge slowly and Vbe creeps. name: (units, phase, start, read)
SEQUENCE = {
    "off":  (0, 0, 0.0,    40e-6),
    "u4":   (4, 0, 40e-6,  85e-6),
    "u5":   (5, 0, 85e-6,  130e-6),
    "u6":   (6, 0, 130e-6, 175e-6),
    "u6p1": (6, 1, 175e-6, 200e-6),
    "u6p2": (6, 2, 200e-6, 225e-6),
}
SETTINGS = tuple(SEQUENCE)
GROUP_START = {"en4": 40e-6, "en5": 85e-6, "en6": 130e-6}

PROBES = ("v(tcel)", "v(vbe)", "v(vbe1)", "v(vbe2)", "i(vq0)", "i(vt4)", "i(vt5)", "i(vt6)",
          "v(tie4)", "v(tie5)", "v(tie6)", "v(ib)", "v(xbias.xleaf.nqb)")

FAILURE  = re.compile(r"^.*(\berror\b|timestep too small|aborted).*$", re.M | re.I)
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def core_loads():
    """The 2 pF loads and comparator pairs of the core testbenches."""
    text = (ROOT / "benches/core_bench.inc").read_text()
    found = re.search(r"(?ms)^\.subckt core_loads .*?^\.ends core_loads\s*$", text)
    if not found:
        raise BenchError("core_bench.inc holds no core_loads subcircuit")
    return found[0]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {{{level}}}" for time, level in points) + ")"


def control_sources():
    """Enables rise once each, after the supply; the rotation steps at the end."""
    lines = []
    for name, start in GROUP_START.items():
        lines.append(f"v{name:<6} {name}_d 0 " + pwl([(0, 0), (start, 0), (start + EDGE, "vdd")]))
    phase_steps = [(SEQUENCE[s][1], SEQUENCE[s][2]) for s in ("u6p1", "u6p2")]
    for p in range(3):
        for suffix, on in (("", 1), ("_n", 0)):
            level = lambda phase: "vdd" if (phase == p) == bool(on) else "0"
            points = [(0, 0), (RAMP, level(0))]
            previous = 0
            for phase, start in phase_steps:
                points += [(start, level(previous)), (start + PHASE_EDGE, level(phase))]
                previous = phase
            lines.append(f"vph{p}{suffix:<3} ph{p}{suffix}_d 0 " + pwl(points))
    for name in ("en4", "en5", "en6", "ph0", "ph1", "ph2", "ph0_n", "ph1_n", "ph2_n"):
        lines.append(f"r{name:<6} {name}_d {name} {SOURCE_OHM}")
    return lines


def deck(header, netlist, full):
    """With full, the whole sequence at every temperature; otherwise the whole
    sequence at 27 C and the settled loop with no units at the other two."""
    lines = [
        "kilnwatch model: core operating points",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice/kw_ptat.spice'}",
        "",
        "* kw_core is built here from its leaves, so that Q0's unit current and",
        "* each group of compensation units is read through its own ammeter.",
        "xbias    ia ib pbias vdda 0 kw_ptat",
        "xmirror  pbias ia ib iq0m iu0 iu1 iu2 iu3 iu4 ic1 ic2 vdda kw_mirror",
        "vq0      iq0m iq0 0",
        "xarray   iq0 g0 g1 g2 tie4 tie5 tie6 0 kw_bjt_array",
        "vt4      tie4 tie4s 0",
        "vt5      tie5 tie5s 0",
        "vt6      tie6 tie6s 0",
        "xswitch  tie4s tie5s tie6s en4 en5 en6 0 kw_comp_switch",
        "xsteer   iu0 iu1 iu2 iu3 iu4 g0 g1 g2 iq0 vbe vbe1 vbe2",
        "+        ph0 ph1 ph2 ph0_n ph1_n ph2_n vdda 0 kw_steer",
        "xloads   vbe vbe1 vbe2 ic1 ic2 core_loads",
        "btemp    tcel 0 v = temper",
        "",
        "* KLU, about 0.8 times the CPU time of the default solver here",
        ".options klu",
        "",
        core_loads(),
        "",
        "* supply and controls, with no dc value, so each transient starts unpowered",
        f"vdda     vdda 0 pwl(0 0 {RAMP:.6g} {{vdd}})",
        *control_sources(),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(PROBES),
    ]
    for temp in TEMPS:
        stop = SEQUENCE["u6p2"][3] if full or temp == NOM else SEQUENCE["off"][3]
        lines += [f"option temp = {temp}", f"tran {STEP:.6g} {stop:.6g}",
                  f"wrdata points_{temp:+d}.txt " + " ".join(PROBES), f"echo done {temp}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def read_waves(path):
    """Columns of a wrdata file with one time scale and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no waveform data: {error}") from None
    if not lines:
        raise BenchError(f"{path} is empty")
    names = lines[0].split()
    if names[:1] != ["time"] or set(PROBES) - set(names[1:]):
        raise BenchError(f"{path} does not hold time and every probe")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path} line {number} has {len(fields)} columns")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric") from None
    if len(columns["time"]) < 3:
        raise BenchError(f"{path} holds {len(columns['time'])} time points")
    return columns


def value_at(columns, name, time):
    """Linear interpolation of one column at time, which the run must reach."""
    times = columns["time"]
    if time > times[-1] * (1 + 1e-9) or time < times[0]:
        raise BenchError(f"{time:.3g} s is outside the run (to {times[-1]:.3g} s)")
    for index in range(1, len(times)):
        if times[index] >= time:
            t0, t1 = times[index - 1], times[index]
            y0, y1 = columns[name][index - 1], columns[name][index]
            return y0 if t1 == t0 else y0 + (y1 - y0) * (time - t0) / (t1 - t0)
    return columns[name][-1]


def readings(columns, temp, settings):
    """{(temp, setting): {probe: value}} at each reading time; an output still
    drifting by more than SETTLE_V over SETTLE_LOOK fails."""
    points = {}
    for setting in settings:
        read = SEQUENCE[setting][3]
        values = {probe: value_at(columns, probe, read) for probe in PROBES}
        # With no units in, the floating tie nodes charge slowly at 125 C.
        # Q0's Vbe with no units is used at 27 C alone, so it is judged there.
        outputs = ("v(vbe)", "v(vbe1)", "v(vbe2)", "v(ib)", "v(xbias.xleaf.nqb)")
        if setting == "off" and temp != NOM:
            outputs = outputs[1:]
        for output in outputs:
            drift = values[output] - value_at(columns, output, read - SETTLE_LOOK)
            if abs(drift) > SETTLE_V:
                raise BenchError(f"{output} at {temp} C, {setting}, still moves {drift * 1e6:+.1f} uV "
                                 f"over the last {SETTLE_LOOK * 1e6:g} us")
        if abs(values["v(tcel)"] - temp) > TEMP_MATCH:
            raise BenchError(f"{temp} C, {setting}, was simulated at {values['v(tcel)']:.3f} C")
        points[temp, setting] = values
    return points


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def simulate(folder, text):
    (folder / "model.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    log = run.stdout
    (folder / "model.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode}")
    failure = FAILURE.search(log)
    if failure:
        raise BenchError(f"ngspice: {failure.group(0).strip()}")
    for temp in TEMPS:
        if not re.search(rf"(?m)^done {temp}$", log):
            raise BenchError(f"the run at {temp} C did not finish")
    return log


def with_mismatch(header):
    """True when the header loads the kit's mismatch sections."""
    return bool(re.search(r"(?im)^\.lib\s+\S*cornerHBT\.lib\s+\S+_mismatch\s*$", Path(header).read_text()))


def corner_name():
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise BenchError("SIGNOFF_CORNER is not set")
    return name


def main():
    header, netlist, folder = environment()
    corner_label = corner_name()
    trim.frozen_noise(corner_label)
    full = not with_mismatch(header)
    simulate(folder, deck(header, netlist, full))
    points = {}
    for temp in TEMPS:
        settings = SETTINGS if full or temp == NOM else ("off",)
        points.update(readings(read_waves(folder / f"points_{temp:+d}.txt"), temp, settings))
    corner = equations.corner_factors(header)

    fitted = readout.parameters(points, corner)
    match = readout.vbe_match(points, fitted) if full else None
    record = readout.record(fitted)
    (folder / "model.json").write_text(json.dumps({"parameters": fitted, "match": match, "record": record},
                                                  indent=1))

    coefficients = readout.load_coefficients(ROOT / "model/coefficients.json")
    error = readout.temperature_error(record, coefficients)
    trimmed = trim.figures(record, trim.load_coefficients(ROOT / "model/coefficients_trimmed.json", True),
                           trim.load_coefficients(ROOT / "model/coefficients_trimmed_off.json", False),
                           corner_label)
    # The match is a figure of the runs with no mismatch, at -40, 27 and 125 C;
    # a mismatch sample runs its whole sequence at 27 C alone.
    if match:
        for line in readout.match_table(match):
            print(line)
        print(f"vbe_error_mv = {abs(match['vbe_error_mv']):.4f}")
        print(f"dvbe_error_mv = {abs(match['dvbe_error_mv']):.4f}")
    print(f"largest error {error['worst_c']:+.3f} C at {error['worst_at_c']:g} C in range {error['worst_range']}")
    print(f"temp_error_c = {error['worst_c']:.4f}")

    # Trimmed read-out. Both constant terms are estimates: the frozen noise
    # is 3 sigma of the .noise figures of one read over trim.READS reads, and
    # T_0's error is the bound that the datasheet asks of the test floor.
    on, off = trimmed["trimmed"], trimmed["trimmed_off"]
    print(f"trimmed at {trim.T_0:g} C in range {on['trim_range']}: largest error {on['noiseless_c']:+.3f} C "
          f"at {on['worst_at_c']:g} C in range {on['worst_range']} with no noise")
    print(f"estimates, largest over the grid: frozen noise of {trim.READS} reads {trimmed['noise_term_c']:.3f} C, "
          f"T_0 known to {trim.T_0_ERROR:g} C {trimmed['T_0_term_c']:.3f} C, together {on['constant_term_c']:.3f} C")
    print(f"temp_error_trimmed_c = {on['worst_c']:.4f}")
    print(f"temp_error_trimmed_off_c = {off['worst_c']:.4f}")

    # The sample's dVbe against the typical mean, as a gain error at 125 C
    # after trim. The extracted array is written with each rotated group as
    # one npn13G2 of one mismatch draw, so this term is pessimistic there;
    # the schematic's sigma(dVbe) of 0.0196 mV gives the constant beside it,
    # at 3 sigma.
    print(f"ratio_term_c = {trimmed['ratio_term_c']:.4f}")
    print(f"ratio_term_schematic_c = {trimmed['ratio_term_schematic_c']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
