#!/usr/bin/env python3
# ==============================================================================
# calibration.py  --  offset left by the controller's trim codes
# ==============================================================================
"""Runs calibration_search.sp (the whole circuit with the controller, known
offsets injected) and then calibration_trip.sp (replica comparators at the
codes found), and prints code1, code2, residual1_mv and residual2_mv.

The trip sweep is a second ngspice run because the d_cosim controller cannot
be started again for a DC analysis in the same run.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"

# The header holds no standard cells, so the controller's buffers come from the kit.
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
COSIM = ROOT / "build/kw_ctrl_cosim"

HANDED_ON = ("code1", "code2", "dac_code1", "dac_code2", "vdda_cal", "pbias_cal", "vth1_cal", "vth2_cal", "offset1", "offset2")
CHECKS = ("level_margin", "steer_margin", "hysteresis_error", "injection_error")
FAILURE = re.compile(r"(?m)^.*(Error|error:|aborted|Timestep too small|check failed|can't find|not available).*$")


class BenchError(Exception):
    pass


def body(deck, placeholders=None):
    """The deck without its title or its includes of the project's parents,
    with its placeholders filled first and its own includes then written in."""
    text = deck.read_text()
    for placeholder, value in (placeholders or {}).items():
        if placeholder not in text:
            raise BenchError(f"{deck.name} has no place for {placeholder}")
        text = text.replace(placeholder, value)
    lines = []
    for line in text.split("\n")[1:]:
        if re.match(r"(?i)\.include\s+\.\./spice/", line):
            continue
        own = re.match(r"(?i)\.include\s+(\w+\.inc)\s*$", line)
        if own:
            if not (deck.parent / own[1]).is_file():
                raise BenchError(f"{deck.name} includes {own[1]}, which is missing")
            line = (deck.parent / own[1]).read_text()
        lines.append(line)
    return "\n".join(lines)


def parents(folder):
    """kw_top and the parents it includes, with the controller linked into the run folder."""
    link = folder / "kw_ctrl_cosim"
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing: run make rtl")
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    texts = []
    for name in ("kw_ptat", "kw_core", "kw_range", "kw_ctrl", "kw_top"):
        text = (SPICE / f"{name}.spice").read_text()
        text = re.sub(r"(?im)^\.include\s+\S+\s*$", "", text)
        text = re.sub(r'sim_args=\["\$ROOT/build/kw_ctrl_cosim"\]', 'sim_args=["./kw_ctrl_cosim"]', text)
        texts.append(text)
    if 'sim_args=["./kw_ctrl_cosim"]' not in texts[3]:
        raise BenchError("kw_ctrl.spice no longer names $ROOT/build/kw_ctrl_cosim")
    return "\n".join(texts)


def values(text, names):
    found = {}
    for name in names:
        # print names a vector of another plot with that plot's prefix, as
        # tran1.code1, and meas prints its own result too, to fewer digits.
        matches = re.findall(rf"(?m)^(?:\w+\.)?{name}\s*=\s*(\S+)", text)
        if not matches:
            raise BenchError(f"{name} is not printed")
        try:
            numbers = [float(match) for match in matches]
        except ValueError:
            raise BenchError(f"{name} = {matches} is no number") from None
        if max(numbers) - min(numbers) > 1e-5 * max(abs(number) for number in numbers):
            raise BenchError(f"{name} is printed with different values {numbers}")
        found[name] = numbers[-1]
    return found


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    if failed := FAILURE.search(log):
        raise BenchError(f"{name}: {failed[0].strip()}")
    return log


def checked(search):
    """Every check of the search must hold before its codes are used."""
    if search["level_margin"] <= 0.3:
        raise BenchError(f"a logic level read within 30 % of mid-supply ({search['level_margin']:.3f})")
    if search["steer_margin"] <= 0.9:
        raise BenchError(f"a trim DAC steering pair is not switched through ({search['steer_margin']:.3f})")
    if search["hysteresis_error"] >= 0.5:
        raise BenchError("the held code is not the calibration code moved one LSB to the decision's side")
    if search["injection_error"] >= 1e-6:
        raise BenchError("the injected offsets did not reach the comparators")
    return search


# ------------------------------------------------------------------------------
# Devices of the netlist simulated
# ------------------------------------------------------------------------------
# An extracted block numbers its devices afresh (X0, X1, ...), may hold a
# device as several parallel pieces and may write any piece with source and
# drain swapped, so the probes are found by their nets in either order.

def subcircuit(text, cell):
    """(name, nets, model) of every X line of one subcircuit."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s[^\n]*\n(.*?)^\.ends", text.replace("\n+", " "))
    if found is None:
        raise BenchError(f"the netlist simulated has no subcircuit {cell}")
    devices = []
    for line in found[1].splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        devices.append((words[0].lower(), [net.lower() for net in nets[:-1]], nets[-1].lower()))
    return devices


def offset_devices(text):
    """The comparator's input pieces on the threshold side."""
    names = [name for name, nets, model in subcircuit(text, "kw_comparator")
             if model == "sg13_lv_pmos" and len(nets) == 4 and nets[1] == "vth" and "trim_up" in (nets[0], nets[2])]
    if not names:
        raise BenchError("kw_comparator has no sg13_lv_pmos from vth to trim_up")
    return names


def steering_devices(text):
    """The trim DAC's switch pieces, by side (u, d) and bit."""
    groups = {}
    for name, nets, model in subcircuit(text, "kw_trim_dac"):
        bit = re.fullmatch(r"t([0-4])(_n)?", nets[1]) if len(nets) == 4 else None
        sides = {"trim_up": "u", "trim_down": "d"}
        side = (sides.get(nets[0]) or sides.get(nets[2])) if len(nets) == 4 else None
        if model == "sg13_hv_pmos" and bit and side:
            groups.setdefault(f"{side}{bit[1]}", []).append(name)
    missing = sorted({f"{side}{bit}" for side in "ud" for bit in range(5)} - set(groups))
    if missing:
        raise BenchError(f"kw_trim_dac has no steering switch for {', '.join(missing)}")
    return groups


def injection(text, path):
    """Control lines that set delvto on every input piece and check it."""
    lines, checks = [], []
    for index in (1, 2):
        for name in offset_devices(text):
            probe = f"@n.{path.format(index)}.xcomparator.{name}.nsg13_lv_pmos[delvto]"
            lines.append(f"alter {probe} = $&offset{index}")
            checks.append(f"abs({probe} - offset{index})")
    return "\n".join(lines + [f"let injection_error = {' + '.join(checks)}"])


def steering_probes(text):
    """Saves, and the current of each switch summed over its pieces at open_s."""
    saves, measures, sums = [], [], []
    for index in (1, 2):
        for key, names in sorted(steering_devices(text).items()):
            parts = []
            for piece, name in enumerate(names):
                probe = f"@n.xdut.xrange{index}.xtrim.{name}.nsg13_hv_pmos[ids]"
                saves.append(f"save {probe}")
                measures.append(f"meas tran i{index}_{key}_{piece} find {probe} at=$&open_s")
                parts.append(f"i{index}_{key}_{piece}")
            sums.append(f"let i{index}_{key} = {' + '.join(parts)}")
    return "\n".join(saves), "\n".join(measures + sums)


def handed_on(search):
    return "\n".join(f"let {name} = {search[name]!r}" for name in HANDED_ON) + "\n"


def main():
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    folder = Path(folder)
    common = f".include {header}\n.include {netlist}\n"
    cells = Path(netlist).read_text()
    saves, currents = steering_probes(cells)

    search_body = body(ROOT / "benches/calibration_search.sp", {
        ".include trim_dac_saves.inc": saves,
        ".include offset_injection.inc": injection(cells, "xdut.xrange{}"),
        ".include trim_dac_currents.inc": currents,
    })
    search_text = f"kilnwatch calibration search\n{common}.include {STDCELLS}\n{parents(folder)}\n{search_body}"
    search = checked(values(run(folder, "search", search_text), HANDED_ON + CHECKS))

    trip_body = body(ROOT / "benches/calibration_trip.sp", {
        ".include calibration_values.inc": handed_on(search),
        ".include offset_injection.inc": injection(cells, "xrep{}"),
    })
    if "let vdda_cal" not in trip_body:
        raise BenchError("calibration_trip.sp has no place for the handed-on values")
    trip = values(run(folder, "trip", f"kilnwatch calibration trip\n{common}{(SPICE / 'kw_range.spice').read_text()}\n{trip_body}"),
                  ("residual1_mv", "residual2_mv"))

    print(f"code1 = {search['code1']:g}")
    print(f"code2 = {search['code2']:g}")
    print(f"residual1_mv = {trip['residual1_mv']:.6g}")
    print(f"residual2_mv = {trip['residual2_mv']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"calibration: {error}", file=sys.stderr)
        sys.exit(1)
