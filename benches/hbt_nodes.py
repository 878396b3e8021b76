#!/usr/bin/env python3
# ==============================================================================
# hbt_nodes.py  --  HBT collector-emitter check for the start-up bench
# ==============================================================================
"""Flattens kw_top from the spice/ sources and writes an ngspice .control
fragment that saves the collector and emitter of every npn13G2 and prints
the largest collector-emitter voltage over the run as hbt_vce_max_v.

python3 benches/hbt_nodes.py TOP_INSTANCE FOLDER

Writes FOLDER/startup_hbt_save.inc (netlist) and FOLDER/startup_hbt_check.inc
(inside .control, after the run).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lv_nodes import largest_check, node, voltage, write_check  # noqa: E402

HBT_DEVICES = ("npn13g2",)


def collector_emitter_pairs(devices):
    """Distinct (collector, emitter) pairs, in a fixed order."""
    if not devices:
        raise SystemExit("no HBT to check")
    pairs = set()
    for device, terminals in devices:
        if len(terminals) < 3:
            raise SystemExit(f"{device} has {len(terminals)} terminals, an HBT has at least three")
        pairs.add((terminals[0], terminals[2]))
    return sorted(pairs)


def fragments(devices):
    """The .save lines for the netlist and the check for the .control block."""
    # A collector tied to its emitter gives exactly zero, with no vector to read.
    pairs = collector_emitter_pairs(devices)
    measured = [pair for pair in pairs if node(pair[0]) != node(pair[1])]
    terms = ["0"] if len(measured) < len(pairs) else []
    terms += [f"vecmax({voltage(collector)} - {voltage(emitter)})" for collector, emitter in measured]
    nodes = [name for pair in measured for name in pair]
    return largest_check("hbt_nodes.py", "hbt_vce_max_v", terms[0], terms[1:], nodes)


def main():
    write_check(__doc__, HBT_DEVICES, fragments, "hbt")


if __name__ == "__main__":
    main()
