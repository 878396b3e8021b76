#!/usr/bin/env python3
# ==============================================================================
# comparator.py  --  drawn range comparator
# ==============================================================================

from geometry import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, RISER, RISER_PITCH, TRACK,
                      VIA1, VIA2, VIA3, Canvas, Tracks, instances)

CELL = "kw_comparator"

# Kit PCell of each device model
PCELLS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV"}
P_TYPE = {"sg13_lv_pmos", "sg13_hv_pmos"}

# Rows from bottom to top, left to right. A device named twice is drawn as two
# parallel halves of half its width, so the input pair and its load each sit
# in ABBA order, the load's halves under the pair's. The n-type row has a
# substrate tap on each side of the load as well as at its ends: every part
# of its N+ Activ then lies within 20 um of a tap (the kit's latch-up rule
# LU.b), and both outer halves of the load see the same neighbour.
ROWS = [
    ["ptap", "XSN1", "XSN2", "ptap", "XM3", "XM4", "XM4", "XM3", "ptap", "XM5", "XM6", "ptap"],
    ["ntap", "XM1", "XM2", "XM2", "XM1", "ntap"],
    ["ntap", "XSP1", "XSP2", "XM7", "ntap"],
]

# Each row is mirrored about the centre of this pair, so its halves or its
# twins swap source and drain on the right.
AXIS = [("XM3", "XM4"), ("XM1", "XM2"), None]

# Spacing in um
GAP = 2.5               # between devices of a row
PAIR_GAP = 1.0          # between devices split or matched in one row
TAP_GAP = 1.5           # between a tap and a device
TRACK_PITCH = 0.7
ROW_CLEARANCE = 1.2     # from a row to the nearest track
GRID = 0.005

# The kit's DRC deck derives a buried layer from every n-well, 1 um inside its
# edge. The well reaches this far past each ntap1 so that the tap's own
# nBuLay lies inside the derived one and leaves no sliver under 1 um (NBL.a).
WELL_PAST_TAP = 1.3

# Order of the tracks in a band and of the risers from the devices outward.
# The first-stage outputs sit next to supplies or static nets, and out sits
# far from trim_down, because coupling from out to trim_down is multiplied by
# the second stage's gain and slows the decision.
NET_ORDER = ["trim_down", "vss", "cal", "itail", "trim_up", "cal_n", "drain5", "inp", "vin", "vth", "pbias",
             "vdda", "out"]

# Gate contact on a poly tab above the channel, relative to the diffusion top
TAB_HEIGHT = 0.58
CONTACT_Y = 0.4


# ==============================================================================
# Devices
# ==============================================================================

def snap(value):
    return round(value / GRID) * GRID


def size(text):
    """A netlist length in um."""
    if not text.endswith("u"):
        raise SystemExit(f"{CELL}: size {text} is not in um")
    return float(text[:-1])


def cell_name(pcell, w, l):
    def word(value):
        return f"{value:g}".replace(".", "p")
    return f"{pcell}_w{word(w)}_l{word(l)}"


class Placed:
    """One kit cell in a row: a device or a half of one, or a tap."""

    def __init__(self, name, cell, width, w=None, l=None, nets=None):
        self.name = name
        self.cell = cell
        self.width = width
        self.w = w
        self.l = l
        self.nets = nets
        self.x = 0.0
        self.flip = False


def devices_of(cells):
    """Placed items of every row, checked against the netlist."""
    ports, devices = instances(CELL)
    by_name = {name.upper(): (nets, model, params) for name, nets, model, params in devices}
    named = [item for row in ROWS for item in row if item not in ("ntap", "ptap")]
    missing = sorted(set(by_name) - set(named))
    extra = sorted(set(named) - set(by_name))
    if missing or extra:
        raise SystemExit(f"{CELL}: no place for {missing}, no device for {extra}")

    rows = []
    for row in ROWS:
        items, bulks, kinds = [], set(), set()
        for name in row:
            if name in ("ntap", "ptap"):
                items.append(Placed(name, cells[name + "1"], 1.0))
                continue
            nets, model, params = by_name[name]
            if model not in PCELLS or len(nets) != 4:
                raise SystemExit(f"{CELL}: {name} is a {model}, not a kit MOS")
            if any(key.lower() in ("m", "ng", "nf") for key in params):
                raise SystemExit(f"{CELL}: {name} has multipliers or fingers")
            halves = row.count(name)
            w, l = size(params["w"]) / halves, size(params["l"])
            key = cell_name(PCELLS[model], w, l)
            if key not in cells:
                raise SystemExit(f"{CELL}: {name} needs a kit cell {key}, which cells.py does not write")
            items.append(Placed(name, cells[key], l + 0.68, w, l, dict(zip("dgsb", nets))))
            bulks.add(nets[3])
            kinds.add(model in P_TYPE)
        taps = {item.name for item in items if item.cell is not None and item.w is None}
        if len(bulks) != 1 or len(kinds) != 1 or taps != {"ntap" if kinds == {True} else "ptap"}:
            raise SystemExit(f"{CELL}: row {row} has bulks {sorted(bulks)} or taps of the wrong kind")
        bulk = bulks.pop()
        for item in items:
            if item.w is None:
                item.nets = {"t": bulk}
        rows.append(items)
    return ports, rows


def place_row(items, axis):
    """x of every item from 0, then the row mirrored about its pair's centre."""
    x = 0.0
    for index, item in enumerate(items):
        if index:
            before = items[index - 1]
            if before.w is None or item.w is None:
                x += TAP_GAP
            elif before.name == item.name or (axis and {before.name, item.name} <= set(axis)):
                x += PAIR_GAP
            else:
                x += GAP
        item.x = x
        x += item.width
    if axis is None:
        return None
    pair = [item for item in items if item.name in axis]
    middle = (pair[0].x + pair[-1].x + pair[-1].width) / 2
    for item in items:
        item.flip = item.x + item.width / 2 > middle
    return middle


# ==============================================================================
# Straps
# ==============================================================================

def terminals(item):
    """(net, x, direction) of each strap: diffusions and taps down, gates up."""
    if item.w is None:
        return [(item.nets["t"], item.x + 0.5, "down")]
    left, right = item.x + 0.15, item.x + item.width - 0.15
    source, drain = (right, left) if item.flip else (left, right)
    gate = item.x + 0.34 + item.l / 2
    return [(item.nets["s"], source, "down"), (item.nets["d"], drain, "down"), (item.nets["g"], gate, "up")]


def diffusion_strap(canvas, x, y, w, track_y):
    """Metal1 and Metal2 over one diffusion, down to its track."""
    canvas.rect(METAL1, x - 0.18, y, x + 0.18, y + w)
    canvas.rect(METAL2, x - 0.15, track_y - 0.15, x + 0.15, y + w)
    count = max(1, int((w - 0.5) / 0.45) + 1)
    for step in range(count):
        via_y = y + w / 2 if count == 1 else y + 0.25 + step * (w - 0.5) / (count - 1)
        canvas.via(VIA1, x, snap(via_y))


def gate_strap(canvas, x, top, l, track_y):
    """Poly tab with a contact above the channel, Metal2 up to its track."""
    tab = min(l, 0.6) / 2
    contact = top + CONTACT_Y
    canvas.rect(GATPOLY, x - tab, top, x + tab, top + TAB_HEIGHT)
    canvas.rect(CONT, x - 0.08, contact - 0.08, x + 0.08, contact + 0.08)
    canvas.rect(METAL1, x - 0.18, contact - 0.18, x + 0.18, contact + 0.18)
    canvas.via(VIA1, x, contact)
    canvas.rect(METAL2, x - 0.15, contact - 0.15, x + 0.15, track_y + 0.15)


def tap_strap(canvas, x, y, track_y):
    canvas.via(VIA1, x, y + 0.5)
    canvas.rect(METAL2, x - 0.15, track_y - 0.15, x + 0.15, y + 0.65)


def riser(canvas, tracks, net, x):
    """Metal4 riser joining one net's tracks, labelled with the net's name.

    Inner nets are labelled too, so the extracted netlist keeps the names
    that the testbenches probe."""
    runs = [(y, width, x_right) for (name, y, width), x_right in tracks.reach.items() if name == net]
    high = max(y for y, _, _ in runs) + 0.5
    canvas.rect(METAL4, x - RISER / 2, min(y for y, _, _ in runs) - 0.5, x + RISER / 2, high)
    for y, width, x_right in runs:
        canvas.rect(METAL3, x - RISER / 2, y - width / 2, x_right, y + width / 2)
        canvas.via(VIA3, x, y)
    canvas.label(net, x - RISER / 2, high - 1.0, x + RISER / 2, high)


# ==============================================================================
# Block
# ==============================================================================

def ordered(nets, order):
    return sorted(set(nets), key=order.index)


def draw(cells):
    ports, rows = devices_of(cells)
    canvas = Canvas(CELL)
    tracks = Tracks(canvas)

    # rows in x, each row's pair centred on the first row's
    middles = [place_row(items, axis) for items, axis in zip(rows, AXIS)]
    centre = middles[0]
    for items, middle in zip(rows, middles):
        shift = centre - middle if middle is not None else rows[0][0].x - items[0].x
        for item in items:
            item.x = snap(item.x + shift)

    # one band of tracks between rows: gates of the row below, then
    # diffusions and taps of the row above, so no two straps cross
    nets = {net for items in rows for item in items for net in item.nets.values()}
    if nets - set(NET_ORDER) or set(ports) - nets:
        raise SystemExit(f"{CELL}: nets {sorted(nets - set(NET_ORDER))} have no track order, "
                         f"ports {sorted(set(ports) - nets)} no device")
    order = [net for net in NET_ORDER if net in nets]
    track_y = {}
    cursor = 0.0
    row_y = []
    for index in range(len(rows) + 1):
        sections = []
        if index:
            sections.append(("up", index - 1))
        if index < len(rows):
            sections.append(("down", index))
        for direction, row in sections:
            nets = [net for item in rows[row] for net, _, way in terminals(item) if way == direction]
            for net in ordered(nets, order):
                track_y[(row, direction, net)] = snap(cursor)
                cursor += TRACK_PITCH
        if index < len(rows):
            y = snap(cursor - TRACK_PITCH + ROW_CLEARANCE)
            row_y.append(y)
            cursor = y + max(item.w or 1.0 for item in rows[index]) + ROW_CLEARANCE + TAB_HEIGHT

    # devices, taps and straps
    for row, items in enumerate(rows):
        y = row_y[row]
        for item in items:
            canvas.place(item.cell, item.x, y)
            for net, x, direction in terminals(item):
                ty = track_y[(row, direction, net)]
                if item.w is None:
                    tap_strap(canvas, x, y, ty)
                elif direction == "down":
                    diffusion_strap(canvas, x, y, item.w, ty)
                else:
                    gate_strap(canvas, x, y + item.w, item.l, ty)
                canvas.via(VIA2, x, ty)
                tracks.add(net, ty, TRACK, x + 0.3)

    # one well for each row of p-type devices, on its taps' net
    for row, items in enumerate(rows):
        if not any(item.name == "ntap" for item in items):
            continue
        wells = [(item.x, polygon.bounding_box()) for item in items
                 for polygon in item.cell.get_polygons(layer=NWELL[0], datatype=NWELL[1])]
        taps = [item.x for item in items if item.name == "ntap"]
        left = min([x + box[0][0] for x, box in wells] + [x - WELL_PAST_TAP for x in taps])
        right = max([x + box[1][0] for x, box in wells] + [x + 1.0 + WELL_PAST_TAP for x in taps])
        low = min(min(box[0][1] for _, box in wells), -WELL_PAST_TAP)
        high = max(max(box[1][1] for _, box in wells), 1.0 + WELL_PAST_TAP)
        canvas.rect(NWELL, left, row_y[row] + low, right, row_y[row] + high)

    # risers in track order from the devices outward
    x = min(item.x for items in rows for item in items) - 2.0
    for net in order:
        riser(canvas, tracks, net, x)
        x -= RISER_PITCH
    return canvas.cell
