#!/usr/bin/env python3
# ==============================================================================
# trim_dac.py  --  drawn signed 5-bit offset trim DAC
# ==============================================================================

import math
from collections import Counter

import gdstk
from draw import NPN_LEFT, NPN_PITCH_X, NPN_PITCH_Y, npn, substrate_tap
from geometry import EMITTER_TRACK, METAL1, METAL2, TRACK, VIA1, VIA2, Canvas, LabelledTracks, instances, interleave
from opamp import mos, n_tie, substrate_ties

# ------------------------------------------------------------------------------
# Devices that the drawing assumes
# ------------------------------------------------------------------------------

UNIT = ("sg13_hv_pmos", "2u", "6u", "1")
LEVEL_DIODE = ("sg13_hv_nmos", "10u", "1u")
SOURCE_LENGTH = "20u"
SOURCE_WIDTHS = {"3.36u", "3.64u"}
SEGMENT = ("rhigh", "0.5u", "267.5u")
SIDES = {"trim_up", "trim_down"}

# ------------------------------------------------------------------------------
# Placement, um
# ------------------------------------------------------------------------------

HV_GAP = 1.24           # wells and thick oxide of neighbouring hv PMOS merge
TRACK_PITCH = 0.7
SEGMENT_PITCH = 2.0
SEGMENT_X = 2.0
NPN_COLUMNS = 4         # XQ and XO block inside the ring
BAND_NPN = 24.0
PAIR_X = 50.0           # pbias pair right of the npn block, its tracks between the block's rows
DIODE_GAP = 5.0         # hv NMOS and its substrate tie clear of the pair's n-well
BAND_SWITCH = 54.0
SWITCH_ROW_PITCH = 16.0

# risers from the left edge outward
NET_ORDER = ["t0", "t1", "t2", "t3", "t4", "t0_n", "t1_n", "t2_n", "t3_n", "t4_n", "pbias", "trim_up",
             "trim_down", "vdda", "vss", "nq", "source", "ncol"]


# ==============================================================================
# Netlist check
# ==============================================================================

def cell_name(prefix, w, l):
    return f"{prefix}_w{w[:-1]}_l{l[:-1]}".replace(".", "p")


def read_devices():
    ports, devices = instances("kw_trim_dac")
    switches, dummy_switches, sources = Counter(), 0, {}
    npns, npn_dummies = Counter(), 0
    segments, segment_dummies = [], 0
    diodes = []
    for name, nets, model, params in devices:
        if model == "sg13_hv_pmos" and params.get("l") == UNIT[2]:
            drain, gate, source, bulk = nets
            if (model, params.get("w"), params.get("l"), params.get("ng", "1")) != UNIT or bulk != "vdda":
                raise SystemExit(f"kw_trim_dac: {name} is no 2u/6u unit in the vdda well")
            if drain == gate == source == "vdda":
                dummy_switches += 1
            elif drain in SIDES and source == "source":
                switches[(drain, gate)] += 1
            else:
                raise SystemExit(f"kw_trim_dac: no place for switch {name} {nets}")
        elif model == "sg13_hv_pmos":
            drain, gate, source, bulk = nets
            if (params.get("l") != SOURCE_LENGTH or params.get("w") not in SOURCE_WIDTHS or gate != "pbias"
                    or source != "vdda" or bulk != "vdda" or drain in sources):
                raise SystemExit(f"kw_trim_dac: {name} is not one of the two pbias sources")
            sources[drain] = params["w"]
        elif model == "sg13_hv_nmos":
            if (model, params.get("w"), params.get("l")) != LEVEL_DIODE or nets != ["source", "source", "ncol", "vss"]:
                raise SystemExit(f"kw_trim_dac: {name} is not the 10u/1u diode from source to ncol")
            diodes.append(name)
        elif model == "npn13G2":
            collector, base, emitter, bulk = nets
            if params.get("Nx", "1") != "1" or emitter != "vss" or bulk != "vss":
                raise SystemExit(f"kw_trim_dac: {name} is no Nx = 1 npn13G2 on vss")
            if collector == base == "vss":
                npn_dummies += 1
            else:
                npns[(collector, base)] += 1
        elif model == "rhigh":
            if (model, params.get("w"), params.get("l")) != SEGMENT or nets[2] != "vss":
                raise SystemExit(f"kw_trim_dac: {name} is no 0.5u/267.5u rhigh segment")
            if nets[0] == nets[1] == "vss":
                segment_dummies += 1
            else:
                segments.append(tuple(nets[:2]))
        else:
            raise SystemExit(f"kw_trim_dac: no place for {name} ({model})")

    if sorted(sources) != ["nq", "source"]:
        raise SystemExit(f"kw_trim_dac: pbias sources drive {sorted(sources)}")
    if len(diodes) != 1:
        raise SystemExit(f"kw_trim_dac: {len(diodes)} diodes from source to ncol, one expected")
    if segment_dummies != 2:
        raise SystemExit(f"kw_trim_dac: {segment_dummies} dummy segments, one for each end expected")
    return ports, switches, dummy_switches, sources, npns, npn_dummies, chain(segments)


def chain(segments):
    """Segments in series order from the diode node down to vss."""
    order, net = [], "nq"
    left = list(segments)
    while left:
        following = [segment for segment in left if segment[0] == net]
        if len(following) != 1:
            raise SystemExit(f"kw_trim_dac: rhigh chain breaks at {net}")
        order.append(following[0])
        left.remove(following[0])
        net = following[0][1]
    if net != "vss":
        raise SystemExit(f"kw_trim_dac: rhigh chain ends at {net}, not vss")
    return order


# ==============================================================================
# Switch array
# ==============================================================================

def switch_rows(switches, dummies):
    """Two rows, each weight's up and down halves point-symmetric about the centre.

    Bit 0 has one unit a side, so its pair takes the two centre places.
    """
    singles = [key for key, count in switches.items() if count == 1]
    if len(singles) != 2 or any(count % 2 for key, count in switches.items() if count > 1):
        raise SystemExit(f"kw_trim_dac: no common centroid for {dict(switches)}")
    if dummies != 4:
        raise SystemExit(f"kw_trim_dac: {dummies} dummy switches, one for each row end expected")
    half = interleave({key: count // 2 for key, count in switches.items() if count > 1})
    middle = len(half) // 2
    lower = half[:middle] + [singles[0]] + half[middle:]
    upper = list(reversed(half))
    upper.insert(middle, singles[1])
    return [[None] + lower + [None], [None] + upper + [None]]


def draw_switches(canvas, tracks, unit, rows, gate_nets):
    pitch = 6.68 + HV_GAP
    for index, row in enumerate(rows):
        y = BAND_SWITCH + index * SWITCH_ROW_PITCH
        names = ["vdda", "source", "trim_up", "trim_down"] + gate_nets
        track_of = {net: y + 3.0 + step * TRACK_PITCH for step, net in enumerate(names)}
        ties = []
        for column, key in enumerate(row):
            x = column * pitch
            if key is None:
                mos(canvas, tracks, unit, x, y, 6.0, 2.0, ["vdda", "vdda"], "vdda", track_of)
                ties.append(x + 0.15)
            else:
                drain, gate = key
                mos(canvas, tracks, unit, x, y, 6.0, 2.0, ["source", drain], gate, track_of)
        n_tie(canvas, 0.0, (len(row) - 1) * pitch + 6.68, y - 1.7, y)
        for tie_x in ties:
            canvas.rect(METAL1, tie_x - 0.18, y - 1.5, tie_x + 0.18, y + 0.5)


# ==============================================================================
# Source: pbias pair, level diode, npn block and rhigh chain
# ==============================================================================

def draw_pbias_pair(canvas, tracks, cells, sources):
    nets = ["vdda", "pbias", "nq", "source"]
    track_of = {net: BAND_NPN + 4.6 + step * TRACK_PITCH for step, net in enumerate(nets)}
    x = PAIR_X
    for drain in ("nq", "source"):
        width = sources[drain]
        mos(canvas, tracks, cells[cell_name("pmosHV", width, SOURCE_LENGTH)], x, BAND_NPN, 20.0, float(width[:-1]),
            ["vdda", drain], "pbias", track_of)
        canvas.rect(METAL1, x + 0.15 - 0.18, BAND_NPN - 1.5, x + 0.15 + 0.18, BAND_NPN + 0.5)
        x += 20.68 + HV_GAP
    n_tie(canvas, PAIR_X, x - HV_GAP, BAND_NPN - 1.7, BAND_NPN)
    return x - HV_GAP


def draw_level_diode(canvas, tracks, cells, x):
    """XN right of the pbias pair, on the pair's source track, with substrate ties below."""
    # ncol one pitch under the pair's tracks, still clear of the npn rows' own
    nets = ["ncol", "vdda", "pbias", "nq", "source"]
    track_of = {net: BAND_NPN + 4.6 + (step - 1) * TRACK_PITCH for step, net in enumerate(nets)}
    width, length = (float(value[:-1]) for value in LEVEL_DIODE[1:])
    mos(canvas, tracks, cells[cell_name("nmosHV", *LEVEL_DIODE[1:])], x, BAND_NPN, length, width,
        ["ncol", "source"], "source", track_of)
    substrate_ties(canvas, tracks, cells["ptap1"], x - 1.0, x + length + 1.68, BAND_NPN - 2.0)


def draw_npn_block(canvas, tracks, cells, npns, dummies):
    """XQ and XO interleaved point-symmetrically in a ring of dummies."""
    keys = {key: f"net{index}" for index, key in enumerate(sorted(npns))}
    core = Counter({keys[key]: count for key, count in npns.items()})
    rows, left = divmod(sum(core.values()), NPN_COLUMNS)
    ring = 2 * (NPN_COLUMNS + 2) + 2 * rows
    if left or dummies != ring:
        raise SystemExit(f"kw_trim_dac: {sum(core.values())} npn13G2 and {dummies} dummies make no "
                         f"{NPN_COLUMNS}-column block with a ring")
    grid = centroid(core, rows, NPN_COLUMNS)
    nets_of = {name: key for key, name in keys.items()}

    track_of = {"vss": (0.0, EMITTER_TRACK), "nq": (1.2, TRACK), "ncol": (1.9, TRACK)}
    device = cells["npn13G2_nx1"]
    x0 = 2.0 - NPN_LEFT
    for r in range(-1, rows + 1):
        y = BAND_NPN + (r + 1) * NPN_PITCH_Y
        for c in range(NPN_COLUMNS + 2):
            x = x0 + c * NPN_PITCH_X[1]
            inside = 0 <= r < rows and 0 < c <= NPN_COLUMNS
            if inside:
                collector, base = nets_of[grid[r][c - 1]]
                npn(canvas, tracks, device, 1, x, y, collector, base, "vss", track_of)
            else:
                npn(canvas, tracks, device, 1, x, y, "vss", "vss", "vss", track_of)
        substrate_tap(canvas, tracks, cells["ptap1"], 0.0, y, track_of)


def centroid(counts, rows, cols):
    """rows x cols, point-symmetric about the centre."""
    half = interleave({net: count // 2 for net, count in counts.items()})
    grid = [[None] * cols for _ in range(rows)]
    for index, net in enumerate(half):
        r, c = divmod(index, cols)
        grid[r][c] = net
        grid[rows - 1 - r][cols - 1 - c] = net
    if any(net is None for row in grid for net in row):
        raise SystemExit(f"kw_trim_dac: no common centroid of {rows} x {cols} for {dict(counts)}")
    return grid


def draw_chain(canvas, tracks, device, order):
    """The segments side by side, one dummy at each end, joined end to end on Metal1."""
    length = 267.5
    ends = (SEGMENT_X - 0.28, SEGMENT_X + length + 0.28)
    nets = [("vss", "vss")]
    for index, (first, second) in enumerate(order):
        nets.append((first, second) if index % 2 == 0 else (second, first))
    nets.append(("vss", "vss"))
    pads = []
    for index, pair in enumerate(nets):
        y = index * SEGMENT_PITCH
        canvas.cell.add(gdstk.Reference(device, (SEGMENT_X, y), rotation=-math.pi / 2))
        pads.append([(end_x, y - 0.25, net) for end_x, net in zip(ends, pair)])

    # neighbours on one net joined at their common end
    for side in (0, 1):
        for lower, upper in zip(pads, pads[1:]):
            x, y0, net = lower[side]
            _, y1, other = upper[side]
            if net == other:
                canvas.rect(METAL1, x - 0.13, y0 - 0.23, x + 0.13, y1 + 0.23)

    # ends down to the tracks below and up to the track above
    below = {"vss": -1.6, "nq": -2.3}
    above = pads[-1][0][1] + 1.25
    x, y, net = pads[0][0]
    canvas.rect(METAL1, x - 1.1, y - 0.23, x + 0.13, y + 0.23)
    drop(canvas, tracks, x - 0.85, y, below["vss"], "vss")
    drop(canvas, tracks, *pads[0][1][:2], below["vss"], "vss")
    x, y, net = pads[1][0]
    if net != "nq":
        raise SystemExit("kw_trim_dac: the chain does not start at the left end")
    drop(canvas, tracks, x, y, below["nq"], "nq")
    for x, y, net in pads[-1]:
        drop(canvas, tracks, x, y, above, "vss")


def drop(canvas, tracks, x, y, track_y, net):
    """Via1 on a pad, Metal2 to a track, Via2."""
    canvas.via(VIA1, x, y)
    canvas.rect(METAL2, x - 0.2, min(y, track_y) - 0.2, x + 0.2, max(y, track_y) + 0.2)
    canvas.via(VIA2, x, track_y)
    tracks.add(net, track_y, TRACK, x + 0.3)


# ==============================================================================
# Top cell
# ==============================================================================

def draw(cells):
    ports, switches, dummy_switches, sources, npns, npn_dummies, order = read_devices()
    canvas = Canvas("kw_trim_dac")
    tracks = LabelledTracks(canvas)

    draw_chain(canvas, tracks, cells[cell_name("rhigh", *SEGMENT[1:])], order)
    draw_npn_block(canvas, tracks, cells, npns, npn_dummies)
    pair_right = draw_pbias_pair(canvas, tracks, cells, sources)
    draw_level_diode(canvas, tracks, cells, pair_right + DIODE_GAP)
    gate_nets = sorted({gate for _, gate in switches})
    draw_switches(canvas, tracks, cells[cell_name("pmosHV", *UNIT[1:3])], switch_rows(switches, dummy_switches),
                  gate_nets)

    tracks.finish(-3.0, NET_ORDER, ports)
    return canvas.cell
