#!/usr/bin/env python3
# ==============================================================================
# opamp.py  --  drawn two-stage op-amp of the PTAT loop
# ==============================================================================

import math

import gdstk
from geometry import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL4, NWELL, TRACK, VIA1, VIA2, VIA3, Canvas,
                      LabelledTracks, instances)

METAL5 = (67, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# ------------------------------------------------------------------------------
# Devices: model, W, L, fingers, kit cell, units drawn
# ------------------------------------------------------------------------------

DEVICES = {
    "XM1":  ("sg13_lv_pmos", "20u", "4u", 2, "pmos_w10_l4", 2),
    "XM2":  ("sg13_lv_pmos", "20u", "4u", 2, "pmos_w10_l4", 2),
    "XM3":  ("sg13_lv_nmos", "8u", "16u", 2, "nmos_w4_l16", 2),
    "XM4":  ("sg13_lv_nmos", "8u", "16u", 2, "nmos_w4_l16", 2),
    "XM5":  ("sg13_lv_nmos", "36u", "8u", 9, "nmos_w36_l8_ng9", 1),
    "XM6":  ("sg13_hv_nmos", "5.6u", "1u", 1, "nmosHV_w5p6_l1", 1),
    "XM7":  ("sg13_hv_pmos", "11u", "5u", 1, "pmosHV_w11_l5", 1),
    "XMB1": ("sg13_hv_pmos", "5u", "20u", 1, "pmosHV_w5_l20", 1),
    "XMB2": ("sg13_hv_nmos", "0.64u", "1u", 1, "nmosHV_w0p64_l1", 1),
    "XMB3": ("sg13_lv_nmos", "0.5u", "10u", 1, "nmos_w0p5_l10", 1),
    "XMT":  ("sg13_hv_pmos", "20u", "20u", 1, "pmosHV_w20_l20", 1),
    "XRT":  ("rhigh", "0.5u", "34u", 1, "rhigh_w0p5_l34", 1),
    "XRZ":  ("rhigh", "0.5u", "24u", 1, "rhigh_w0p5_l24", 1),
    "XCC":  ("cap_cmim", "39.1u", "39.1u", 1, "cmim_w39p1", 1),
}

# input pair, common centroid, A = XM1 and B = XM2
PAIR_ORDER = ["XM1", "XM2", "XM2", "XM1"]
LOAD_ORDER = ["XM3", "XM4", "XM4", "XM3"]

# ------------------------------------------------------------------------------
# Placement, um
# ------------------------------------------------------------------------------

STRIP_OFFSET = 0.15     # centre of the first source/drain strip from the diffusion edge
GATE_OFFSET = 0.34      # gate edge from the diffusion edge
FINGER_EXTRA = 0.38     # finger pitch is L plus this
TRACK_PITCH = 0.7
LV_PAIR_PITCH = 5.0     # pSD regions of neighbouring pair units merge
LV_LOAD_PITCH = 17.28
HV_PMOS_GAP = 1.24      # wells and thick oxide of neighbouring hv PMOS merge
TAP_PITCH = 12.0

BAND_RES = 0.0
BAND_LOAD = 7.0
BAND_OUT = 14.5
BAND_CASCODE = 22.5
BAND_PMOS = 32.0

# risers from the left edge outward
NET_ORDER = ["inp", "inn", "out", "pbias", "vdda", "vss", "tail", "ntail", "nd", "n1", "nc", "ncg", "nb", "nz"]


# ==============================================================================
# Netlist check
# ==============================================================================

def read_devices():
    ports, devices = instances("kw_opamp")
    found = {}
    for name, nets, model, params in devices:
        if name not in DEVICES:
            raise SystemExit(f"kw_opamp: no place for {name}")
        want_model, w, l, ng, _, _ = DEVICES[name]
        got = (model, params.get("w"), params.get("l"), int(params.get("ng", "1")))
        if got != (want_model, w, l, ng):
            raise SystemExit(f"kw_opamp: {name} is {got}, drawn as {(want_model, w, l, ng)}")
        found[name] = nets
    missing = set(DEVICES) - set(found)
    if missing:
        raise SystemExit(f"kw_opamp: {sorted(missing)} left the netlist")

    # bulks that the wells and ties below assume
    for name, nets in found.items():
        model = DEVICES[name][0]
        if model.endswith("nmos") and nets[3] != "vss":
            raise SystemExit(f"kw_opamp: {name} has bulk {nets[3]}, not the substrate")
        if model == "sg13_hv_pmos" and nets[3] != "vdda":
            raise SystemExit(f"kw_opamp: {name} has bulk {nets[3]}, not the hv well at vdda")
        if model == "rhigh" and nets[2] != "vss":
            raise SystemExit(f"kw_opamp: {name} has bulk {nets[2]}")
    for name in ("XM1", "XM2"):
        drain, gate, source, bulk = found[name]
        if bulk != source or source != found["XM1"][2]:
            raise SystemExit(f"kw_opamp: {name} is not in the pair's own well at the common source")
    for name in ("XM7", "XMB1"):
        if found[name][2] != "vdda":
            raise SystemExit(f"kw_opamp: {name} source is not vdda, no tie strap for it")
    return ports, found


# ==============================================================================
# Drawing
# ==============================================================================

def snap(value, grid=0.005):
    return round(value / grid) * grid


def tracks_for(y0, nets):
    return {net: y0 + 0.5 + index * TRACK_PITCH for index, net in enumerate(nets)}


def strap(canvas, tracks, x, y0, y1, net, track_y):
    """Metal1 and Metal2 over a source/drain strip, one Via2 to its track."""
    if y1 - y0 >= 1.0:
        low, high = y0 + 0.25, y1 - 0.25
        count = max(1, int((high - low - 0.3) // 1.0) + 1)
        vias = [snap(low + 0.15 + step * (high - low - 0.3) / max(count - 1, 1)) for step in range(count)]
    else:
        low, high = y0, y1
        vias = [(y0 + y1) / 2]
    canvas.rect(METAL1, x - 0.18, low, x + 0.18, high)
    for y in vias:
        canvas.via(VIA1, x, y)
    canvas.rect(METAL2, x - 0.18, min(low, track_y - 0.2), x + 0.18, max(high, track_y + 0.2))
    canvas.via(VIA2, x, track_y)
    tracks.add(net, track_y, TRACK, x + 0.3)


def mos(canvas, tracks, device, x, y, length, width, strip_nets, gate, track_of):
    """One kit MOS cell with its strips and gates strapped to their tracks."""
    canvas.place(device, x, y)
    pitch = length + FINGER_EXTRA
    for index, net in enumerate(strip_nets):
        strap(canvas, tracks, x + STRIP_OFFSET + index * pitch, y, y + width, net, track_of[net])

    # gate contacts on poly tabs above the channel, joined on Metal1
    gates = [x + GATE_OFFSET + length / 2 + index * pitch for index in range(len(strip_nets) - 1)]
    top = y + width
    for gate_x in gates:
        canvas.rect(GATPOLY, gate_x - 0.3, top, gate_x + 0.3, top + 0.58)
        canvas.rect(CONT, gate_x - 0.08, top + 0.32, gate_x + 0.08, top + 0.48)
    canvas.rect(METAL1, gates[0] - 0.2, top + 0.28, gates[-1] + 0.2, top + 0.52)
    middle = gates[len(gates) // 2]
    track_y = track_of[gate]
    canvas.via(VIA1, middle, top + 0.4)
    canvas.rect(METAL2, middle - 0.2, min(track_y - 0.2, top + 0.2), middle + 0.2, max(track_y + 0.2, top + 0.6))
    canvas.via(VIA2, middle, track_y)
    tracks.add(gate, track_y, TRACK, middle + 0.3)
    return gates


def n_tie(canvas, x0, x1, y, well_top):
    """An n+ tie strip inside an n-well that reaches up to well_top."""
    canvas.rect(NWELL, x0 - 0.62, y - 0.4, x1 + 0.62, well_top)
    canvas.rect(ACTIV, x0, y, x1, y + 0.4)
    canvas.rect(METAL1, x0, y - 0.05, x1, y + 0.45)
    x = x0 + 0.3
    while x + 0.3 < x1:
        canvas.rect(CONT, x - 0.08, y + 0.12, x + 0.08, y + 0.28)
        x += 0.6


def substrate_ties(canvas, tracks, tap, x0, x1, y):
    """ptap1 cells along a row, on a vss track of their own."""
    count = max(2, math.ceil((x1 - x0) / TAP_PITCH) + 1)
    step = (x1 - x0 - 1.0) / (count - 1)
    for index in range(count):
        x = snap(x0 + index * step)
        canvas.place(tap, x, y - 0.5)
        canvas.via(VIA1, x + 0.5, y)
        canvas.rect(METAL2, x + 0.2, y - 0.3, x + 0.8, y + 0.3)
        canvas.via(VIA2, x + 0.5, y)
    tracks.add("vss", y, TRACK, x1)


def resistor(canvas, tracks, device, x, y, length, nets, track_of):
    """A straight rhigh laid along x, its ends strapped up to their tracks."""
    canvas.cell.add(gdstk.Reference(device, (x, y), rotation=-math.pi / 2))
    for net, end_x in zip(nets, (x - 0.28, x + length + 0.28)):
        end_y = y - 0.25
        track_y = track_of[net]
        canvas.via(VIA1, end_x, end_y)
        canvas.rect(METAL2, end_x - 0.2, end_y - 0.2, end_x + 0.2, track_y + 0.2)
        canvas.via(VIA2, end_x, track_y)
        tracks.add(net, track_y, TRACK, end_x + 0.3)


def via_stack(canvas, x, y):
    """Metal3 up to Metal5 at one point."""
    canvas.via(VIA3, x, y)
    canvas.rect(METAL4, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    canvas.via(VIA4, x, y)


def capacitor(canvas, tracks, device, x, y, top_net, bottom_net, track_of, size=39.1):
    """The MIM with its bottom plate and top plate brought down to tracks."""
    canvas.place(device, x, y)

    # bottom plate: a Metal5 tab down to its track
    tab_x = x + 3.0
    bottom_y = track_of[bottom_net]
    canvas.rect(METAL5, tab_x - 0.5, bottom_y - 0.5, tab_x + 0.5, y)
    via_stack(canvas, tab_x, bottom_y)
    tracks.add(bottom_net, bottom_y, TRACK, tab_x + 0.3)

    # top plate: TopMetal1 over the whole MIM and a tab to a Metal5 island
    top_x = x + size / 2
    top_y = track_of[top_net]
    canvas.rect(TOPMETAL1, x - 0.7, y - 0.7, x + size + 0.7, y + size + 0.7)
    canvas.rect(TOPMETAL1, top_x - 1.0, top_y - 1.0, top_x + 1.0, y)
    canvas.rect(TOPVIA1, top_x - 0.21, top_y - 0.21, top_x + 0.21, top_y + 0.21)
    canvas.rect(METAL5, top_x - 0.4, top_y - 0.4, top_x + 0.4, top_y + 0.4)
    via_stack(canvas, top_x, top_y)
    tracks.add(top_net, top_y, TRACK, top_x + 0.3)


# ==============================================================================
# Top cell
# ==============================================================================

def draw(cells):
    ports, nets = read_devices()
    canvas = Canvas("kw_opamp")
    tracks = LabelledTracks(canvas)
    tap = cells["ptap1"]

    def cell_of(name):
        return cells[DEVICES[name][4]]

    def size(name):
        _, w, l, ng, _, _ = DEVICES[name]
        return float(l[:-1]), float(w[:-1]) / ng

    # resistors and the MIM
    xrt, xrz, xcc = nets["XRT"], nets["XRZ"], nets["XCC"]
    res_nets = [xrt[0], xrt[1], xrz[0], xrz[1], xcc[1]]
    res_tracks = tracks_for(BAND_RES + 0.5, list(dict.fromkeys(res_nets)))
    resistor(canvas, tracks, cell_of("XRT"), 0.0, BAND_RES, size("XRT")[0], xrt[:2], res_tracks)
    resistor(canvas, tracks, cell_of("XRZ"), size("XRT")[0] + 3.0, BAND_RES, size("XRZ")[0], xrz[:2], res_tracks)

    # mirror load, interleaved, and the cascode bias diode
    load_nets = list(dict.fromkeys(["vss", nets["XM3"][0], nets["XM4"][0], nets["XM3"][1], nets["XMB3"][0],
                                    nets["XMB3"][1]]))
    load_tracks = tracks_for(BAND_LOAD, load_nets)
    length, width = size("XM3")
    x = 0.0
    for name in LOAD_ORDER:
        drain, gate, source, _ = nets[name]
        mos(canvas, tracks, cell_of(name), x, BAND_LOAD, length, width, [source, drain], gate, load_tracks)
        x += LV_LOAD_PITCH
    length, width = size("XMB3")
    drain, gate, source, _ = nets["XMB3"]
    mos(canvas, tracks, cell_of("XMB3"), x, BAND_LOAD, length, width, [source, drain], gate, load_tracks)
    load_end = x + length + 0.68
    substrate_ties(canvas, tracks, tap, 0.0, load_end, BAND_LOAD - 1.8)

    # output device, nine fingers
    drain, gate, source, _ = nets["XM5"]
    out_tracks = tracks_for(BAND_OUT, list(dict.fromkeys([source, drain, gate])))
    length, width = size("XM5")
    fingers = DEVICES["XM5"][3] // DEVICES["XM5"][5]
    strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    mos(canvas, tracks, cell_of("XM5"), 0.0, BAND_OUT, length, width, strips, gate, out_tracks)
    substrate_ties(canvas, tracks, tap, 0.0, fingers * (length + FINGER_EXTRA) + 0.3, BAND_OUT - 1.8)

    # hv cascode and its bias diode
    cascode_nets = list(dict.fromkeys(nets["XM6"][:3] + nets["XMB2"][:3]))
    cascode_tracks = tracks_for(BAND_CASCODE, cascode_nets)
    x = 0.0
    for name in ("XM6", "XMB2"):
        drain, gate, source, _ = nets[name]
        length, width = size(name)
        mos(canvas, tracks, cell_of(name), x, BAND_CASCODE, length, width, [source, drain], gate, cascode_tracks)
        x += length + 0.68 + 2.5
    substrate_ties(canvas, tracks, tap, 0.0, 20.0, BAND_CASCODE - 2.0)

    # input pair in its own well, tied to the common source
    pmos_nets = []
    for name in ("XM1", "XM2", "XMT", "XMB1", "XM7"):
        pmos_nets += nets[name][:3]
    pmos_tracks = tracks_for(BAND_PMOS, list(dict.fromkeys(pmos_nets)))
    length, width = size("XM1")
    sources = []
    for index, name in enumerate(PAIR_ORDER):
        drain, gate, source, _ = nets[name]
        x = index * LV_PAIR_PITCH
        strips = [drain, source] if index % 2 == 0 else [source, drain]
        mos(canvas, tracks, cell_of(name), x, BAND_PMOS, length, width, strips, gate, pmos_tracks)
        sources.append(x + STRIP_OFFSET + strips.index(source) * (length + FINGER_EXTRA))
    pair_end = (len(PAIR_ORDER) - 1) * LV_PAIR_PITCH + length + 0.68
    n_tie(canvas, 0.0, pair_end, BAND_PMOS - 1.7, BAND_PMOS + width + 0.31)
    for source_x in sources:
        canvas.rect(METAL1, source_x - 0.18, BAND_PMOS - 1.5, source_x + 0.18, BAND_PMOS + 0.5)

    # hv PMOS in one well at vdda: tail, cascode bias, output load
    x = pair_end + 4.0
    hv_start = x
    vdda_sources = []
    for name in ("XMT", "XMB1", "XM7"):
        drain, gate, source, _ = nets[name]
        length, width = size(name)
        mos(canvas, tracks, cell_of(name), x, BAND_PMOS, length, width, [source, drain], gate, pmos_tracks)
        if source == "vdda":
            vdda_sources.append(x + STRIP_OFFSET)
        x += length + 0.68 + HV_PMOS_GAP
    hv_end = x - HV_PMOS_GAP
    tail_height = size("XMT")[1]
    top_tie = BAND_PMOS + tail_height + 1.2
    n_tie(canvas, hv_start, hv_end, BAND_PMOS - 1.7, top_tie + 0.8)
    n_tie(canvas, hv_start, hv_start + size("XMT")[0] + 0.68, top_tie, top_tie + 0.8)
    for source_x in vdda_sources:
        canvas.rect(METAL1, source_x - 0.18, BAND_PMOS - 1.5, source_x + 0.18, BAND_PMOS + 0.5)
    drop_x = hv_start + 5.0
    canvas.via(VIA1, drop_x, top_tie + 0.2)
    canvas.rect(METAL2, drop_x - 0.2, pmos_tracks["vdda"] - 0.2, drop_x + 0.2, top_tie + 0.4)
    canvas.via(VIA2, drop_x, pmos_tracks["vdda"])
    tracks.add("vdda", pmos_tracks["vdda"], TRACK, drop_x + 0.3)

    # Miller capacitor right of the devices, plates down to the resistor band
    cap_x = max(hv_end, load_end) + 6.0
    capacitor(canvas, tracks, cell_of("XCC"), cap_x, BAND_LOAD, xcc[0], xcc[1], res_tracks)

    tracks.finish(-3.0, NET_ORDER, ports)
    return canvas.cell

