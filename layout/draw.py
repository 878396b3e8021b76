#!/usr/bin/env python3
# ==============================================================================
# draw.py  --  drawn blocks from the kit's device cells
# ==============================================================================
"""python3 layout/draw.py CELLDIR OUTDIR

Places the kit's device cells written by cells.py as the netlists in spice/
list them, draws the straps and labels every port on metal in the top cell.
The BJT array and the mirror bank are drawn here; each other drawn block has
a module of its own beside this file with a draw(cells) function.
"""

import importlib
import sys
from collections import Counter
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

from geometry import (ACTIV, CONT, EMITTER_TRACK, GATPOLY, METAL1, METAL2, NWELL, TRACK, VIA,  # noqa: E402
                      VIA1, VIA2, Canvas, Tracks, centroid_grid, instances)

# Modules of the other drawn blocks, each with draw(cells)
BLOCK_MODULES = ["opamp", "trim_dac", "comparator", "bias"]

# ------------------------------------------------------------------------------
# npn13G2 cell geometry, from the PCell (origin at the first emitter)
# ------------------------------------------------------------------------------

FINGER_PITCH = 1.85
NPN_PITCH_Y = 7.5
NPN_PITCH_X = {1: 7.1, 8: 20.0}
NPN_COLLECTOR_Y = {1: (1.01, 1.25), 8: (1.02, 1.46)}
NPN_BASE_Y = (-1.26, -1.02)
NPN_LEFT = -3.35

# Metal3 track heights in a row, relative to the row's emitters
EMITTER_TRACKS = [-0.45, 0.0, 0.45]
STRAP_TRACKS = [1.2, 1.9, 2.6, 3.3, -1.2, -1.9, -2.6]
STRAP_SPAN = (-3.0, 3.45)

# ------------------------------------------------------------------------------
# pmosHV 10/20 cell geometry, from the PCell (origin at the diffusion corner)
# ------------------------------------------------------------------------------

PMOS_PITCH_X = 21.92
PMOS_SOURCE_X = (0.07, 0.23)
PMOS_DRAIN_X = (20.45, 20.61)
PMOS_HEIGHT = 10.0
PMOS_GATE_X = (0.34, 20.34)


# ==============================================================================
# BJT array
# ==============================================================================

def npn(canvas, tracks, device, nx, x, y, collector, base, emitter, track_of):
    """One npn13G2 at (x, y), its collector strapped to its base or emitter."""
    canvas.place(device, x, y)
    base_end = x + 0.975 + FINGER_PITCH * (nx - 1)
    collector_end = x + 0.925 + FINGER_PITCH * (nx - 1)
    strap_x0 = base_end + 0.4
    strap_x = strap_x0 + 0.15
    c0, c1 = NPN_COLLECTOR_Y[nx]

    # base strap
    canvas.rect(METAL1, base_end - 0.1, y + NPN_BASE_Y[0], strap_x0 + 0.3, y + NPN_BASE_Y[1])
    canvas.via(VIA1, strap_x, y + sum(NPN_BASE_Y) / 2)
    canvas.rect(METAL2, strap_x0, y + STRAP_SPAN[0], strap_x0 + 0.3, y + STRAP_SPAN[1])

    # collector to base (diode), to emitter (saturated unit), to both (dummy)
    # or to a strap of its own left of the cell
    if collector not in (base, emitter):
        own_x0 = x - 0.925 - 0.75
        canvas.rect(METAL1, own_x0, y + c0, x - 0.825, y + c1)
        canvas.via(VIA1, own_x0 + 0.15, y + (c0 + c1) / 2)
        canvas.rect(METAL2, own_x0, y + STRAP_SPAN[0], own_x0 + 0.3, y + STRAP_SPAN[1])
        track_y, width = track_of[collector]
        canvas.via(VIA2, own_x0 + 0.15, y + track_y)
        tracks.add(collector, y + track_y, width, own_x0 + 0.45)
    if collector == base:
        canvas.rect(METAL1, collector_end - 0.1, y + c0, strap_x0 + 0.3, y + c1)
        canvas.via(VIA1, strap_x, y + (c0 + c1) / 2)
    if collector == emitter:
        for finger in sorted({0, nx - 1}):
            fx = x + finger * FINGER_PITCH
            canvas.rect(METAL2, fx - 0.3, y + 0.5, fx + 0.3, y + (c0 + c1) / 2 + VIA / 2 + 0.05)
            canvas.via(VIA1, fx, y + (c0 + c1) / 2)

    # strap and emitter to their tracks
    track_y, width = track_of[base]
    canvas.via(VIA2, strap_x, y + track_y)
    tracks.add(base, y + track_y, width, strap_x + 0.3)
    if emitter != base:
        track_y, width = track_of[emitter]
        canvas.via(VIA2, x, y + track_y)
        tracks.add(emitter, y + track_y, width, x + 0.3)


def substrate_tap(canvas, tracks, tap, x, y, track_of):
    """A ptap1 to the left of a row, on the vss track."""
    track_y, width = track_of["vss"]
    canvas.place(tap, x, y + track_y - 0.5)
    canvas.via(VIA1, x + 0.5, y + track_y)
    canvas.rect(METAL2, x + 0.2, y + track_y - 0.3, x + 0.8, y + track_y + 0.3)
    canvas.via(VIA2, x + 0.5, y + track_y)
    tracks.add("vss", y + track_y, width, x + 0.8)


def bjt_array(cells):
    ports, devices = instances("kw_bjt_array")
    canvas = Canvas("kw_bjt_array")
    tracks = Tracks(canvas)

    core = Counter()
    units = Counter()
    core_dummies = unit_dummies = 0
    for name, nets, model, params in devices:
        if model != "npn13G2" or len(nets) != 4:
            raise SystemExit(f"kw_bjt_array: {name} is not an npn13G2")
        collector, base, emitter, bulk = nets
        nx = int(params.get("Nx", "1"))
        if bulk != "vss" or nx not in (1, 8):
            raise SystemExit(f"kw_bjt_array: {name} has Nx={nx} or bulk {bulk}")
        dummy = collector == base == emitter == "vss"
        if nx == 1 and dummy:
            core_dummies += 1
        elif nx == 1 and collector == base and emitter == "vss":
            core[base] += 1
        elif nx == 8 and dummy:
            unit_dummies += 1
        elif nx == 8 and collector == emitter and base != "vss":
            units[(emitter, base)] += 1
        else:
            raise SystemExit(f"kw_bjt_array: no place for {name} {nets}")

    # core block of Q0 and the groups in a ring of dummies
    cols = 8
    rows, left = divmod(sum(core.values()), cols)
    if left or core_dummies != 2 * (cols + 2) + 2 * rows:
        raise SystemExit(f"kw_bjt_array: {sum(core.values())} core devices and {core_dummies} dummies "
                         f"make no {cols}-column block with a ring")
    grid = centroid_grid(core, rows, cols)

    # compensation units: half above and half below, point-symmetric
    unit_rows = unit_dummies // 2
    per_row, left = divmod(sum(units.values()), max(unit_rows, 1))
    if left or unit_rows % 2 or unit_dummies % 2:
        raise SystemExit(f"kw_bjt_array: {sum(units.values())} units and {unit_dummies} end dummies "
                         f"make no even set of rows")
    unit_grid = centroid_grid(units, unit_rows, per_row)

    core_tracks = {"vss": (0.0, EMITTER_TRACK)}
    for net, track_y in zip(sorted(core), STRAP_TRACKS):
        core_tracks[net] = (track_y, TRACK)
    emitters = sorted({emitter for emitter, _ in units})
    bases = sorted({base for _, base in units}, key=lambda net: (net != "q0", net))
    if len(emitters) > len(EMITTER_TRACKS) or len(bases) > len(STRAP_TRACKS) - 1:
        raise SystemExit(f"kw_bjt_array: no tracks for units on {emitters} and {bases}")
    unit_tracks = {"vss": (STRAP_TRACKS[4], TRACK)}
    for net, track_y in zip(bases, STRAP_TRACKS[:4] + STRAP_TRACKS[5:]):
        unit_tracks[net] = (track_y, TRACK)
    for net, track_y in zip(emitters, EMITTER_TRACKS):
        unit_tracks[net] = (track_y, EMITTER_TRACK)

    nx1, nx8, tap = cells["npn13G2_nx1"], cells["npn13G2_nx8"], cells["ptap1"]
    core_x0 = -(cols + 2) * NPN_PITCH_X[1] / 2 - NPN_LEFT
    unit_x0 = -(per_row + 2) * NPN_PITCH_X[8] / 2 - NPN_LEFT
    row_y = []
    for r in range(unit_rows // 2):
        row_y.append(("unit", unit_grid[r]))
    for r in range(-1, rows + 1):
        row_y.append(("core", grid[r] if 0 <= r < rows else None))
    for r in range(unit_rows // 2, unit_rows):
        row_y.append(("unit", unit_grid[r]))

    left_edge = min(core_x0, unit_x0) + NPN_LEFT - 2.0
    for index, (kind, nets) in enumerate(reversed(row_y)):
        y = index * NPN_PITCH_Y
        if kind == "core":
            for c in range(cols + 2):
                x = core_x0 + c * NPN_PITCH_X[1]
                net = nets[c - 1] if nets is not None and 0 < c <= cols else "vss"
                npn(canvas, tracks, nx1, 1, x, y, net, net, "vss", core_tracks)
            substrate_tap(canvas, tracks, tap, left_edge, y, core_tracks)
        else:
            for c in range(per_row + 2):
                x = unit_x0 + c * NPN_PITCH_X[8]
                if 0 < c <= per_row:
                    emitter, base = nets[c - 1]
                    npn(canvas, tracks, nx8, 8, x, y, emitter, base, emitter, unit_tracks)
                else:
                    npn(canvas, tracks, nx8, 8, x, y, "vss", "vss", "vss", unit_tracks)
            substrate_tap(canvas, tracks, tap, left_edge, y, unit_tracks)

    tracks.finish(left_edge - 1.5, ports)
    return canvas.cell


# ==============================================================================
# Mirror bank
# ==============================================================================

MIRROR_ORDER = ["iu0", "iu1", "iu2", "iu3", "iu4", "ia", "ib", "iq0", "ic1", "ic2"]


def mirror_row(drains):
    """Drain nets in one row: symmetric pairs from the centre outward."""
    counts = Counter(drains)
    unknown = set(counts) - set(MIRROR_ORDER)
    if unknown:
        raise SystemExit(f"kw_mirror: no place for drains {sorted(unknown)}")
    pairs, single = [], None
    for net in MIRROR_ORDER:
        while counts[net] >= 2:
            pairs.append((net, net))
            counts[net] -= 2
        if counts[net]:
            if single is None:
                single = net
            else:
                pairs.append((single, net))
                single = None
    row = []
    for left, right in pairs:
        row = [left] + row + [right]
    if single is not None:
        row.append(single)
    return row


def pmos(canvas, tracks, device, x, gate, source, drain, track_of):
    """One pmosHV 10/20 at x with source and drain straps to their tracks."""
    canvas.place(device, x, 0)
    for net, (s0, s1) in ((source, PMOS_SOURCE_X), (drain, PMOS_DRAIN_X)):
        middle = x + (s0 + s1) / 2
        canvas.rect(METAL1, middle - 0.18, 0.3, middle + 0.18, PMOS_HEIGHT - 0.3)
        canvas.rect(METAL2, middle - 0.18, 0.3, middle + 0.18, PMOS_HEIGHT - 0.3)
        for step in range(9):
            canvas.via(VIA1, middle, 0.8 + step * 1.05)
        track_y, width = track_of[net]
        canvas.via(VIA2, middle, track_y)
        tracks.add(net, track_y, width, middle + 0.3)

    # gate contact on a poly tab above the channel
    gate_x = x + (PMOS_GATE_X[0] + PMOS_GATE_X[1]) / 2
    canvas.rect(GATPOLY, gate_x - 0.3, PMOS_HEIGHT, gate_x + 0.3, PMOS_HEIGHT + 0.58)
    canvas.rect(CONT, gate_x - 0.08, PMOS_HEIGHT + 0.32, gate_x + 0.08, PMOS_HEIGHT + 0.48)
    if gate == source:
        source_x = x + (PMOS_SOURCE_X[0] + PMOS_SOURCE_X[1]) / 2
        canvas.rect(METAL1, source_x - 0.08, PMOS_HEIGHT - 0.3, source_x + 0.08, PMOS_HEIGHT + 0.52)
        canvas.rect(METAL1, source_x - 0.08, PMOS_HEIGHT + 0.28, gate_x + 0.2, PMOS_HEIGHT + 0.52)
    return gate_x


def well_tie(canvas, x0, x1, sources):
    """An n+ tie along the bottom of the row, inside the devices' well."""
    canvas.rect(NWELL, x0 - 0.62, -2.1, x1 + 0.62, 0.0)
    canvas.rect(ACTIV, x0, -1.7, x1, -1.3)
    canvas.rect(METAL1, x0, -1.75, x1, -1.25)
    x = x0 + 0.3
    while x + 0.3 < x1:
        canvas.rect(CONT, x - 0.08, -1.58, x + 0.08, -1.42)
        x += 0.6
    for source_x in sources:
        canvas.rect(METAL1, source_x - 0.18, -1.5, source_x + 0.18, 0.5)


def mirror(cells):
    ports, devices = instances("kw_mirror")
    canvas = Canvas("kw_mirror")
    tracks = Tracks(canvas)

    drains, dummies = [], 0
    for name, nets, model, params in devices:
        if model != "sg13_hv_pmos" or len(nets) != 4 or params.get("w") != "10u" or params.get("l") != "20u":
            raise SystemExit(f"kw_mirror: {name} is not a 10u/20u sg13_hv_pmos")
        drain, gate, source, bulk = nets
        if source != "vdda" or bulk != "vdda":
            raise SystemExit(f"kw_mirror: {name} has source {source}, bulk {bulk}")
        if drain == gate == "vdda":
            dummies += 1
        elif gate == "pbias":
            drains.append(drain)
        else:
            raise SystemExit(f"kw_mirror: no place for {name} {nets}")
    if dummies % 2:
        raise SystemExit(f"kw_mirror: {dummies} dummies can't sit at both ends")

    row = ["vdda"] * (dummies // 2) + mirror_row(drains) + ["vdda"] * (dummies // 2)
    nets = [n for n in ports if n not in ("vdda", "pbias")]
    track_of = {"vdda": (0.8, TRACK), "pbias": (PMOS_HEIGHT + 0.4, TRACK)}
    for index, net in enumerate(nets):
        track_of[net] = (1.5 + index * 0.7, TRACK)
    if max(y for y, _ in track_of.values() if y < PMOS_HEIGHT) > PMOS_HEIGHT - 0.6:
        raise SystemExit("kw_mirror: too many drain nets for the tracks over a device")

    device = cells["pmosHV_w10_l20"]
    gates = []
    for index, drain in enumerate(row):
        x = index * PMOS_PITCH_X
        gate = "vdda" if drain == "vdda" else "pbias"
        gate_x = pmos(canvas, tracks, device, x, gate, "vdda", drain, track_of)
        if gate == "pbias":
            gates.append(gate_x)

    # pbias bus on Metal1 over the gate contacts, one drop to its track
    canvas.rect(METAL1, min(gates) - 0.2, PMOS_HEIGHT + 0.28, max(gates) + 0.2, PMOS_HEIGHT + 0.52)
    middle = gates[len(gates) // 2]
    canvas.via(VIA1, middle, PMOS_HEIGHT + 0.4)
    canvas.rect(METAL2, middle - 0.25, PMOS_HEIGHT + 0.2, middle + 0.25, PMOS_HEIGHT + 0.6)
    canvas.via(VIA2, middle, PMOS_HEIGHT + 0.4)
    tracks.add("pbias", PMOS_HEIGHT + 0.4, TRACK, max(gates) + 0.2)

    sources = [i * PMOS_PITCH_X + sum(PMOS_SOURCE_X) / 2 for i in range(len(row))]
    well_tie(canvas, 0.0, (len(row) - 1) * PMOS_PITCH_X + PMOS_DRAIN_X[1], sources)
    tracks.finish(-3.0, ports)
    return canvas.cell


# ==============================================================================
# Main
# ==============================================================================

def main():
    cell_dir, out_dir = Path(sys.argv[1]), Path(sys.argv[2])
    out_dir.mkdir(parents=True, exist_ok=True)
    cells = {}
    for path in sorted(cell_dir.glob("*.gds")):
        cells[path.stem] = gdstk.read_gds(str(path)).top_level()[0]
    draws = [bjt_array, mirror] + [importlib.import_module(name).draw for name in BLOCK_MODULES]
    for draw in draws:
        top = draw(cells)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(str(out_dir / f"{top.name}.gds"))


if __name__ == "__main__":
    main()
