#!/usr/bin/env python3
# ==============================================================================
# vbe_spread.py  --  Vbe spread totals of the replica table
# ==============================================================================

import math
import os
import statistics
import sys
from pathlib import Path

TABLE      = "vbe_spread.txt"
REPLICAS   = 20
HBT_SETS   = ("typ", "bcs", "wcs")
STATES     = ("off", "on")
T_END      = 55e-6       # s, end of each transient in the deck
DEAD_LIMIT = 0.20        # Q0 current off the median that voids the run


class SpreadError(Exception):
    pass


# ------------------------------------------------------------------------------
# Replica table
# ------------------------------------------------------------------------------

def columns():
    names = [f"vbe_{hbt}_{state}" for hbt in HBT_SETS for state in STATES]
    names += [f"iq0_{hbt}_{state}" for hbt in HBT_SETS for state in STATES]
    return names + [f"end_{hbt}" for hbt in HBT_SETS]


def read_table(path):
    """Columns of ngspice's print of the replica vectors, by name."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path} is missing")
    header = None
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "Index":
            if header is not None:
                raise SpreadError(f"{path} holds two tables")
            header = words[1:]
        elif header is not None and words[0].isdigit():
            if len(words) != len(header) + 1:
                raise SpreadError(f"row {words[0]} of {path} has {len(words) - 1} values, not {len(header)}")
            try:
                values = [float(word) for word in words[1:]]
            except ValueError as error:
                raise SpreadError(f"row {words[0]} of {path}: {error}") from None
            if not all(math.isfinite(value) for value in values):
                raise SpreadError(f"row {words[0]} of {path} holds a value that is not finite")
            if int(words[0]) != len(rows):
                raise SpreadError(f"row {words[0]} of {path} is out of order")
            rows.append(values)
    if header is None:
        raise SpreadError(f"{path} holds no table")
    missing = [name for name in columns() if name not in header]
    if missing:
        raise SpreadError(f"{path} lacks the columns {', '.join(missing)}")
    if len(rows) != REPLICAS:
        raise SpreadError(f"{path} holds {len(rows)} replicas, not {REPLICAS}")
    return {name: [row[index] for row in rows] for index, name in enumerate(header)}


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def check_runs(table):
    """Every transient reached its end, and no replica's Q0 current is dead."""
    for hbt in HBT_SETS:
        stop = min(table[f"end_{hbt}"])
        if stop < T_END * (1 - 1e-6):
            raise SpreadError(f"the transient of HBT set {hbt} stopped at {stop * 1e6:.2f} us")
    for hbt in HBT_SETS:
        for state in STATES:
            currents = table[f"iq0_{hbt}_{state}"]
            median = statistics.median(currents)
            if median <= 0:
                raise SpreadError(f"median Q0 current {median:.3g} A at {hbt}, compensation {state}")
            for replica, current in enumerate(currents, start=1):
                if abs(current / median - 1) > DEAD_LIMIT:
                    raise SpreadError(f"replica {replica} carries {current * 1e6:.4g} uA in Q0 at {hbt}, "
                                      f"compensation {state}, against a median of {median * 1e6:.4g} uA; "
                                      "the run is void")


# ------------------------------------------------------------------------------
# Totals
# ------------------------------------------------------------------------------

def total(table, state):
    """Range over the HBT sets of mean +- 3 sigma of the replicas, in V."""
    highs, lows = [], []
    for hbt in HBT_SETS:
        values = table[f"vbe_{hbt}_{state}"]
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        highs.append(mean + 3 * sigma)
        lows.append(mean - 3 * sigma)
    return max(highs) - min(lows)


def figures(table):
    check_runs(table)
    compensated = total(table, "on")
    uncompensated = total(table, "off")
    if uncompensated <= 0:
        raise SpreadError("the uncompensated total is not positive")
    currents = table["iq0_typ_on"]
    return {
        "spread_ratio":       compensated / uncompensated,
        "total_on_mv":        compensated * 1e3,
        "total_off_mv":       uncompensated * 1e3,
        "iq0_sigma_pct":      statistics.stdev(currents) / statistics.fmean(currents) * 100,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("vbe_spread: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = figures(read_table(Path(folder) / TABLE))
    except SpreadError as error:
        print(f"vbe_spread: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
