#!/usr/bin/env python3
# ==============================================================================
# geometry.py  --  layers, netlist reader and drawing helpers
# ==============================================================================

import re
from collections import Counter
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
VIA3 = (49, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
ACTIV = (1, 0)

VIA = 0.19              # every via is one square of this size
TRACK = 0.3             # Metal3 track carrying a strap net
EMITTER_TRACK = 0.2     # narrow Metal3 tracks over an emitter
RISER = 0.6             # Metal4 riser width
RISER_PITCH = 1.4

# ==============================================================================
# Netlist
# ==============================================================================

def instances(cell):
    """Device lines of one subcircuit: (name, nets, model, parameters)."""
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    body = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise SystemExit(f"spice/{cell}.spice has no subcircuit {cell}")
    ports = body.group(1).replace("\n+", " ").split()
    devices = []
    for line in body.group(2).replace("\n+", " ").splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        nets = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        devices.append((words[0], nets[:-1], nets[-1], params))
    return ports, devices


# ==============================================================================
# Drawing helpers
# ==============================================================================

class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y):
        half = VIA / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device, (x, y)))

    def label(self, name, x0, y0, x1, y1, pin=True):
        if pin:
            self.rect(METAL4_PIN, x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=METAL4_TEXT[0],
                                  texttype=METAL4_TEXT[1]))


class Tracks:
    """Horizontal Metal3 tracks, joined per net by Metal4 risers at the left."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.reach = {}         # (net, y, width): right end of the track

    def add(self, net, y, width, x_right):
        key = (net, y, width)
        self.reach[key] = max(x_right, self.reach.get(key, x_right))

    def finish(self, x_left, port_order):
        nets = [n for n in port_order if any(key[0] == n for key in self.reach)]
        for index, net in enumerate(nets):
            x = x_left - index * RISER_PITCH
            runs = [(y, width, x_right) for (name, y, width), x_right in self.reach.items() if name == net]
            low = min(y for y, _, _ in runs) - 0.5
            high = max(y for y, _, _ in runs) + 0.5
            self.canvas.rect(METAL4, x - RISER / 2, low, x + RISER / 2, high)
            for y, width, x_right in runs:
                self.canvas.rect(METAL3, x - RISER / 2, y - width / 2, x_right, y + width / 2)
                self.canvas.via(VIA3, x, y)
            self.canvas.label(net, x - RISER / 2, high - 1.0, x + RISER / 2, high)


def interleave(counts):
    """Spread nets through a sequence so each keeps its share everywhere."""
    total = sum(counts.values())
    placed = Counter()
    order = []
    for step in range(total):
        net = max(counts, key=lambda n: (counts[n] * (step + 1) / total - placed[n], counts[n]))
        placed[net] += 1
        order.append(net)
    return order


def centroid_grid(counts, rows, cols):
    """rows x cols of nets, point-symmetric about the centre."""
    cells = rows * cols
    if cells % 2 or any(c % 2 for c in counts.values()) or sum(counts.values()) != cells:
        raise SystemExit(f"no common-centroid grid of {rows} x {cols} for {dict(counts)}")
    half = interleave({n: c // 2 for n, c in counts.items()})
    grid = [[None] * cols for _ in range(rows)]
    for index, net in enumerate(half):
        r, c = divmod(index, cols)
        grid[r][c] = net
        grid[rows - 1 - r][cols - 1 - c] = net
    return grid


class LabelledTracks(Tracks):
    """Tracks with a riser for every net, each named, with pins on the ports only."""

    def finish(self, x_left, net_order, ports=()):
        nets = [n for n in net_order if any(key[0] == n for key in self.reach)]
        unknown = {key[0] for key in self.reach} - set(nets)
        if unknown:
            raise SystemExit(f"no riser for tracks of {sorted(unknown)}")
        for index, net in enumerate(nets):
            x = x_left - index * RISER_PITCH
            runs = [(y, width, x_right) for (name, y, width), x_right in self.reach.items() if name == net]
            low = min(y for y, _, _ in runs) - 0.5
            high = max(y for y, _, _ in runs) + 0.5
            self.canvas.rect(METAL4, x - RISER / 2, low, x + RISER / 2, high)
            for y, width, x_right in runs:
                self.canvas.rect(METAL3, x - RISER / 2, y - width / 2, x_right, y + width / 2)
                self.canvas.via(VIA3, x, y)
            self.canvas.label(net, x - RISER / 2, high - 1.0, x + RISER / 2, high, pin=net in ports)
