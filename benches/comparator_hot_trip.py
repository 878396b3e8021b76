#!/usr/bin/env python3
# ==============================================================================
# comparator_hot_trip.py  --  trim found at one temperature, trip at another
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import comparator  # noqa: E402
from comparator import BenchError  # noqa: E402

# ------------------------------------------------------------------------------
# Directions
# ------------------------------------------------------------------------------
# Calibration runs at whatever temperature the chip powers up in. Each
# direction trips the comparator whose threshold sits at the trip
# temperature: vth2 (90 C) after a cold start, vth1 (30 C) after a hot one.
DIRECTIONS = (
    # name          calibrated  tripped  vth
    ("cold_to_hot", -40,        90,      0.4911),
    ("hot_to_cold", 125,        30,      0.5872),
)

# The spare unit must follow T between the two temperatures of a direction,
# which shows that the temperature did change inside the run.
PTAT_TOLERANCE = 0.1


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The generator reaches each temperature by a DC sweep of the temperature
# from the corner's; a plain operating point at -40 C fell back to a
# transient one. The search and the trip sweep hold its pbias.
def deck(header, netlist, start_temp):
    lines = comparator.netlist_lines("kilnwatch comparator hot trip", header, netlist, comparator.VTH_V,
                                     start_temp)
    for name, calibrated, tripped, vth in DIRECTIONS:
        lines += ["", f"* {name}: search at {calibrated} C, trip at {tripped} C", f"alterparam vth = {vth}"]
        lines += comparator.generator_lines(f"{name}_generator_cal", calibrated, start_temp)
        lines += comparator.search_lines(calibrated, label=f"{name}_sar", set_temp=True)
        lines += comparator.generator_lines(f"{name}_generator_trip", tripped, start_temp)
        lines += comparator.trip_lines(name, "$final", tripped, vth, set_temp=True)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_labels():
    labels = []
    for name, *_ in DIRECTIONS:
        labels += [f"{name}_generator_cal", *comparator.search_labels(f"{name}_sar"), f"{name}_generator_trip", name]
    return labels


# ------------------------------------------------------------------------------
# Checks and figures
# ------------------------------------------------------------------------------
def check_temperatures(units):
    """The mirror unit at each pair of temperatures stands in the ratio of the absolute temperatures."""
    for name, calibrated, tripped, _ in DIRECTIONS:
        if calibrated not in units or tripped not in units:
            raise BenchError(f"no bias current at {calibrated} or {tripped} C for {name}")
        ratio = units[tripped] / units[calibrated]
        expected = (tripped + 273.15) / (calibrated + 273.15)
        if abs(ratio / expected - 1) > PTAT_TOLERANCE:
            raise BenchError(f"mirror unit changed {ratio:.3f} times from {calibrated} to {tripped} C, "
                             f"a PTAT current {expected:.3f} times: the temperature did not change as asked")


def worst(residuals):
    """The larger magnitude of the residuals of both directions, in mV."""
    if set(residuals) != {name for name, *_ in DIRECTIONS}:
        raise BenchError(f"residuals for {sorted(residuals)}, expected every direction")
    return max(abs(value) for value in residuals.values())


def main():
    header, netlist, folder = comparator.environment()
    log = comparator.simulate(folder, "hot_trip", deck(header, netlist, comparator.corner_temp()))

    check_temperatures(comparator.check_bias(comparator.parse_bias(log), bias_labels()))

    residuals = {}
    for name, calibrated, tripped, _ in DIRECTIONS:
        code = comparator.searched_code(log, f"{name}_sar")
        residuals[name] = comparator.trip_point(folder, name) * 1e3
        print(f"{name}: code {code} at {calibrated} C, trip {residuals[name]:+.3f} mV at {tripped} C")
    print(f"{comparator.fallbacks(log)} operating points by transient fallback")

    for name, value in residuals.items():
        print(f"{name}_mv = {abs(value):.4f}")
    print(f"residual_mv = {worst(residuals):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"comparator_hot_trip bench failed: {error}", file=sys.stderr)
        sys.exit(1)
