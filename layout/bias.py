#!/usr/bin/env python3
# ==============================================================================
# bias.py  --  drawn leaf of the PTAT loop: Qa, Qb, R, start-up
# ==============================================================================

import math
from collections import Counter

import gdstk
from draw import NPN_LEFT, NPN_PITCH_X, NPN_PITCH_Y, npn, substrate_tap
from geometry import EMITTER_TRACK, METAL2, TRACK, VIA1, VIA2, Canvas, LabelledTracks, instances
from opamp import METAL1, capacitor, mos, n_tie, substrate_ties, tracks_for
from trim_dac import cell_name

# ------------------------------------------------------------------------------
# Devices that the drawing assumes
# ------------------------------------------------------------------------------

# R's segments are drawn at the sizes in the netlist, each from its own
# PCell (cells.py writes one for every resistor size in spice/).
# end pad centre beyond the body, from each PCell
PAD_OFFSET = {"rppd": 0.28, "rsil": 0.2, "rhigh": 0.28}
CHAIN_MODELS = ("rppd", "rsil", "rhigh")

START_UP = {
    "XS1":  ("sg13_hv_pmos", "2u", "4u"),
    "XS2A": ("sg13_hv_nmos", "0.45u", "150u"),
    "XS2B": ("sg13_hv_nmos", "0.45u", "150u"),
    "XS2C": ("sg13_hv_nmos", "0.45u", "150u"),
    "XS2D": ("sg13_hv_nmos", "0.45u", "150u"),
    "XS3":  ("sg13_hv_pmos", "0.45u", "2u"),
    "XS4":  ("sg13_hv_nmos", "0.45u", "2u"),
    "XS5":  ("sg13_hv_nmos", "1u", "2u"),
}
CAP = ("XCS", "10u", "cmim_w10")
CHAIN = ["XS2A", "XS2B", "XS2C", "XS2D"]

# ------------------------------------------------------------------------------
# Placement, um
# ------------------------------------------------------------------------------

DEVICE_X = 2.0
CHAIN_PITCH = 5.0       # one long hv NMOS a row, a ptap row under each
BAND_SMALL = 21.0
HV_GAP = 1.24           # wells and thick oxide of neighbouring hv PMOS merge
MOS_GAP = 2.5
BAND_SEGMENTS = 42.0
SEGMENT_PITCH = 3.0
SHORT_PITCH = 4.0
SHORT_GAP = 3.0
TRACK_PITCH = 0.7
NPN_SIDE = 12           # Qa and Qb block inside the ring

PORTS = ["ia", "ib", "pbias", "vdda", "vss"]
INNER = ["nqb", "sense", "kick", "ns1", "ns2", "ns3"]


# ==============================================================================
# Netlist check
# ==============================================================================

def read_devices():
    ports, devices = instances("kw_bias")
    npns, npn_dummies = Counter(), 0
    segments, segment_dummies = [], []
    mosfets, cap = {}, None
    for name, nets, model, params in devices:
        if model == "npn13G2":
            collector, base, emitter, bulk = nets
            if params.get("Nx", "1") != "1" or emitter != "vss" or bulk != "vss" or collector != base:
                raise SystemExit(f"kw_bias: {name} is no diode-connected Nx = 1 npn13G2 on vss")
            if base == "vss":
                npn_dummies += 1
            else:
                npns[base] += 1
        elif model in CHAIN_MODELS:
            if nets[2] != "vss" or "w" not in params or "l" not in params:
                raise SystemExit(f"kw_bias: {name} is no {model} segment with w, l and its body on vss")
            segment = (model, nets[0], nets[1], params["w"], params["l"])
            if nets[0] == nets[1] == "vss":
                if model != "rppd":
                    raise SystemExit(f"kw_bias: dummy {name} is no rppd")
                segment_dummies.append(segment)
            else:
                segments.append(segment)
        elif model in ("sg13_hv_pmos", "sg13_hv_nmos"):
            if START_UP.get(name) != (model, params.get("w"), params.get("l")):
                raise SystemExit(f"kw_bias: no place for {name} {model} {params.get('w')}/{params.get('l')}")
            bulk = "vdda" if model == "sg13_hv_pmos" else "vss"
            if nets[3] != bulk:
                raise SystemExit(f"kw_bias: {name} has bulk {nets[3]}, not {bulk}")
            mosfets[name] = nets
        elif model == "cap_cmim":
            if name != CAP[0] or params.get("w") != CAP[1] or params.get("l") != CAP[1]:
                raise SystemExit(f"kw_bias: {name} is no {CAP[1]} square MIM")
            cap = nets
        else:
            raise SystemExit(f"kw_bias: no place for {name} ({model})")

    missing = set(START_UP) - set(mosfets)
    if missing or cap is None:
        raise SystemExit(f"kw_bias: {sorted(missing) or CAP[0]} left the netlist")
    if len(segment_dummies) != 2:
        raise SystemExit(f"kw_bias: {len(segment_dummies)} dummy segments, one for each end expected")
    for name in ("XS1", "XS3"):
        if mosfets[name][2] != "vdda":
            raise SystemExit(f"kw_bias: {name} source is not vdda, no tie strap for it")
    return ports, npns, npn_dummies, chain(segments), segment_dummies, mosfets, cap


def chain(segments):
    """Segments in series order from ib down to nqb."""
    order, net = [], "ib"
    left = list(segments)
    while left:
        following = [segment for segment in left if segment[1] == net]
        if len(following) != 1:
            raise SystemExit(f"kw_bias: R breaks at {net}")
        order.append(following[0])
        left.remove(following[0])
        net = following[0][2]
    if net != "nqb":
        raise SystemExit(f"kw_bias: R ends at {net}, not nqb")
    return order


# ==============================================================================
# Qa and Qb
# ==============================================================================

def centroid_block(npns):
    """Qa on a regular sub-grid, symmetric about both axes, Qb everywhere else."""
    if sorted(npns) != ["ia", "nqb"] or sum(npns.values()) != NPN_SIDE ** 2:
        raise SystemExit(f"kw_bias: {dict(npns)} fill no {NPN_SIDE} x {NPN_SIDE} block")
    side = math.isqrt(npns["ia"])
    if side ** 2 != npns["ia"] or NPN_SIDE % side:
        raise SystemExit(f"kw_bias: {npns['ia']} Qa make no square sub-grid of the block")
    step = NPN_SIDE // side
    places = [step // 2 + index * step for index in range(side)]
    if places[0] + places[-1] != NPN_SIDE - 1:
        raise SystemExit(f"kw_bias: {npns['ia']} Qa sit off the centre of the block")
    grid = [["nqb"] * NPN_SIDE for _ in range(NPN_SIDE)]
    for row in places:
        for column in places:
            grid[row][column] = "ia"
    return grid


def draw_npn_block(canvas, tracks, cells, npns, dummies, y0):
    ring = 4 * NPN_SIDE + 4
    if dummies != ring:
        raise SystemExit(f"kw_bias: {dummies} dummies, {ring} expected for the ring")
    grid = centroid_block(npns)
    track_of = {"vss": (0.0, EMITTER_TRACK), "ia": (1.2, TRACK), "nqb": (1.9, TRACK)}
    device = cells["npn13G2_nx1"]
    x0 = DEVICE_X - NPN_LEFT
    for r in range(-1, NPN_SIDE + 1):
        y = y0 + (r + 1) * NPN_PITCH_Y
        for c in range(NPN_SIDE + 2):
            x = x0 + c * NPN_PITCH_X[1]
            inside = 0 <= r < NPN_SIDE and 0 < c <= NPN_SIDE
            net = grid[r][c - 1] if inside else "vss"
            npn(canvas, tracks, device, 1, x, y, net, net, "vss", track_of)
        substrate_tap(canvas, tracks, cells["ptap1"], 0.0, y, track_of)
    return grid


# ==============================================================================
# R
# ==============================================================================

def segment_rows(order, dummies):
    """rppd side by side with a dummy at each end, then each rsil with its rhigh."""
    rppd = [segment for segment in order if segment[0] == "rppd"]
    short = [segment for segment in order if segment[0] != "rppd"]
    rows = [[dummies[0]]] + [[segment] for segment in rppd] + [[dummies[1]]]
    for segment in short:
        if segment[0] == "rsil":
            rows.append([segment])
        elif rows[-1][-1][0] == "rsil" and rows[-1][-1][2] == segment[1]:
            rows[-1].append(segment)
        else:
            raise SystemExit(f"kw_bias: rhigh from {segment[1]} follows no rsil")
    return rows


def draw_segments(canvas, tracks, cells, order, dummies, y0):
    """Each segment laid along x, each end taken up to a track of its net above the row."""
    y = y0
    for row in segment_rows(order, dummies):
        nets = list(dict.fromkeys(net for segment in row for net in segment[1:3]))
        track_of = {net: y + 0.8 + index * TRACK_PITCH for index, net in enumerate(nets)}
        x = DEVICE_X + 0.5
        for model, first, second, w_text, l_text in row:
            w, l = float(w_text[:-1]), float(l_text[:-1])
            device = cells[cell_name(model, w_text, l_text)]
            canvas.cell.add(gdstk.Reference(device, (x, y), rotation=-math.pi / 2))
            pad_y = y - w / 2
            ends = (x - PAD_OFFSET[model], x + l + PAD_OFFSET[model])
            for end_x, net in zip(ends, (first, second)):
                drop(canvas, tracks, end_x, pad_y, track_of[net], net)
            x += l + SHORT_GAP
        y += SHORT_PITCH if len(row) > 1 or row[0][0] != "rppd" else SEGMENT_PITCH
    return y


def drop(canvas, tracks, x, y, track_y, net):
    """Via1 on a pad, Metal2 up to a track, Via2."""
    canvas.via(VIA1, x, y)
    canvas.rect(METAL2, x - 0.2, min(y, track_y) - 0.2, x + 0.2, max(y, track_y) + 0.2)
    canvas.via(VIA2, x, track_y)
    tracks.add(net, track_y, TRACK, x + 0.3)


# ==============================================================================
# Start-up
# ==============================================================================

def size(name):
    _, w, l = START_UP[name]
    return float(l[:-1]), float(w[:-1])


def cell_of(cells, name):
    model, w, l = START_UP[name]
    return cells[cell_name("pmosHV" if model == "sg13_hv_pmos" else "nmosHV", w, l)]


def draw_chain(canvas, tracks, cells, mosfets):
    """The long hv NMOS of the sense pull-down, one a row, ptap rows between."""
    length, width = size(CHAIN[0])
    for index, name in enumerate(CHAIN):
        y = index * CHAIN_PITCH
        drain, gate, source, _ = mosfets[name]
        track_of = tracks_for(y, list(dict.fromkeys([gate, source, drain])))
        mos(canvas, tracks, cell_of(cells, name), DEVICE_X, y, length, width, [source, drain], gate, track_of)
        substrate_ties(canvas, tracks, cells["ptap1"], DEVICE_X, DEVICE_X + length + 0.68, y - 2.0)


def draw_small(canvas, tracks, cells, mosfets, cap):
    """Inverter, kick pull-down and XS1 in one row, the MIM to their right."""
    y = BAND_SMALL
    nets = ["vss", "vdda", "pbias", "sense", "kick"]
    track_of = tracks_for(y, nets)

    x = DEVICE_X
    for name in ("XS4", "XS5"):
        drain, gate, source, _ = mosfets[name]
        length, width = size(name)
        mos(canvas, tracks, cell_of(cells, name), x, y, length, width, [source, drain], gate, track_of)
        x += length + 0.68 + MOS_GAP
    substrate_ties(canvas, tracks, cells["ptap1"], DEVICE_X, x - MOS_GAP, y - 2.0)

    # hv PMOS abutted in one well at vdda
    x += 2.0
    well_start = x
    for name in ("XS3", "XS1"):
        drain, gate, source, _ = mosfets[name]
        length, width = size(name)
        mos(canvas, tracks, cell_of(cells, name), x, y, length, width, [source, drain], gate, track_of)
        canvas.rect(METAL1, x + 0.15 - 0.18, y - 1.5, x + 0.15 + 0.18, y + min(width, 0.5))
        x += length + 0.68 + HV_GAP
    n_tie(canvas, well_start, x - HV_GAP, y - 1.7, y)

    top, bottom = cap
    capacitor(canvas, tracks, cells[CAP[2]], x + 3.0, y + 4.5, top, bottom, track_of, size=float(CAP[1][:-1]))
    return y + 4.5 + float(CAP[1][:-1])


# ==============================================================================
# Top cell
# ==============================================================================

def draw(cells):
    ports, npns, npn_dummies, order, dummies, mosfets, cap = read_devices()
    canvas = Canvas("kw_bias")
    tracks = LabelledTracks(canvas)

    draw_chain(canvas, tracks, cells, mosfets)
    draw_small(canvas, tracks, cells, mosfets, cap)
    segments_top = draw_segments(canvas, tracks, cells, order, dummies, BAND_SEGMENTS)
    draw_npn_block(canvas, tracks, cells, npns, npn_dummies, segments_top + 3.0)

    segment_nets = [net for segment in order for net in segment[1:3]]
    net_order = list(dict.fromkeys(PORTS + INNER + segment_nets))
    tracks.finish(-3.0, net_order, ports)
    return canvas.cell
