#!/usr/bin/env python3
# ==============================================================================
# logic.py  --  Icarus runs of the controller testbenches
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/kw_ctrl.sv"

# testbench, its figure and its count of checks
BENCHES = (
    ("kw_ctrl_tb", "failures", "checks"),
    ("kw_ctrl_reset_tb", "reset_unknowns", "reset_samples"),
)

# Each run takes well under a second, so a run this long has hung.
TIMEOUT_S = 300

SIMULATION_ERROR = re.compile(r"(?i)\b(error|fatal)\b")


class BenchError(Exception):
    pass


def count(log, name):
    """The value of the one line 'name = N' in a testbench's output."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name} where one was expected")
    value = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not value:
        raise BenchError(f"unreadable line: {lines[0]}")
    return int(value[1])


def summary(log, figure, checks):
    """The figure and the number of checks behind it, from a whole log."""
    for line in log.splitlines():
        if SIMULATION_ERROR.search(line):
            raise BenchError(f"simulation error: {line.strip()}")
    made = count(log, checks)
    if made == 0:
        raise BenchError(f"{checks} is 0, so nothing was checked")
    return count(log, figure), made


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {TIMEOUT_S} s")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return result.stdout + result.stderr


def simulate(folder, bench):
    """Compiles one testbench with the controller and returns its output, also kept as BENCH.log."""
    binary = folder / bench
    run(["iverilog", "-g2012", "-o", str(binary), str(RTL), str(ROOT / f"benches/{bench}.sv")], folder)
    log = run(["vvp", "-n", str(binary)], folder)
    (folder / f"{bench}.log").write_text(log)
    return log


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    figures = {}
    for bench, figure, checks in BENCHES:
        figures[figure], figures[checks] = summary(simulate(folder, bench), figure, checks)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
