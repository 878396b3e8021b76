#!/usr/bin/env python3
# ==============================================================================
# flow.py  --  slack and violations of the routed kw_ctrl
# ==============================================================================

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[1]
RUN        = ROOT / "flow/run.sh"
PLACE      = "ihp-sg13g2/kw_ctrl/base"
CORNERS    = ("slow", "fast")
CHECKS     = ("setup", "hold")
AGREEMENT  = 1e-3        # ns, corner report against the flow's own metric
TIME_SCALE = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

def ns_per_unit(text):
    """Nanoseconds in one time unit written as 'ns', '1ns' or '10ps'."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d+)?)?\s*([a-z]+)\s*", str(text))
    if not match or match.group(2) not in TIME_SCALE:
        raise FlowError(f"time unit {text!r} is not understood")
    return float(match.group(1) or 1) * TIME_SCALE[match.group(2)]


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


# ------------------------------------------------------------------------------
# Corner slack report
# ------------------------------------------------------------------------------

def read_corner_slack(path):
    """Worst slack in ns for each (corner, check) of the report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    scale = None
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path.name} line {number}"
        if not words:
            continue
        if words[0] == "time_unit" and len(words) == 2 and scale is None and not slack:
            scale = ns_per_unit(words[1])
        elif len(words) == 3 and words[0] in CORNERS and words[1] in CHECKS and scale is not None:
            key = (words[0], words[1])
            if key in slack:
                raise FlowError(f"{where}: {words[0]} {words[1]} given twice")
            slack[key] = finite(words[2], where) * scale
        else:
            raise FlowError(f"{where} is not understood: {line.strip()!r}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path.name} has no {', '.join(missing)}")
    return slack


def worst(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


# ------------------------------------------------------------------------------
# Metrics and reports
# ------------------------------------------------------------------------------

def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path.name} holds no metrics")
    return metrics


def metric(metrics, key, where):
    if key not in metrics:
        raise FlowError(f"{where} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{where}: {key} = {value!r} is not a number")
    return finite(value, f"{where} {key}")


def metric_text(metrics, key, where):
    if key not in metrics or not isinstance(metrics[key], str):
        raise FlowError(f"{where} has no {key}")
    return metrics[key]


def count(metrics, key, where):
    value = metric(metrics, key, where)
    if value < 0 or value != int(value):
        raise FlowError(f"{where}: {key} = {value!r} is not a count")
    return int(value)


def drc_report_count(path):
    """Violations listed by the detailed router's own report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type:"))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def flow_folders(work):
    work = Path(work)
    return tuple(work / kind / PLACE for kind in ("logs", "reports", "results"))


def figures(logs, reports, results):
    logs, reports, results = Path(logs), Path(reports), Path(results)
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file() or (results / name).stat().st_size == 0:
            raise FlowError(f"{results / name} is missing or empty")

    # slack at each corner, held against the stock worst-slack metric
    slack = read_corner_slack(reports / "6_corner_slack.rpt")
    unit = ns_per_unit(metric_text(read_metrics(logs / "2_1_floorplan.json"),
                                   "run__flow__platform__time_units", "2_1_floorplan.json"))
    final = read_metrics(logs / "6_report.json")
    result = {}
    for check in CHECKS:
        ours = worst(slack, check)
        stock = metric(final, f"finish__timing__{check}__ws", "6_report.json") * unit
        if abs(ours - stock) > AGREEMENT:
            raise FlowError(f"worst {check} slack {ours:.6f} ns of the corner report disagrees "
                            f"with {stock:.6f} ns of the flow's metric")
        result[f"{check}_slack_ns"] = ours

    # routing, antenna and placement violations
    route = read_metrics(logs / "5_2_route.json")
    drc = count(route, "detailedroute__route__drc_errors", "5_2_route.json")
    listed = drc_report_count(reports / "5_route_drc.rpt")
    if listed != drc:
        raise FlowError(f"5_route_drc.rpt lists {listed} violations, the metric {drc}")
    antenna = count(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
    placement = count(read_metrics(logs / "5_3_fillcell.json"), "design__violations", "5_3_fillcell.json")
    result["violations"] = drc + antenna + placement
    return result


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise FlowError("SIGNOFF_DIR is not set")
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
        work.mkdir(parents=True, exist_ok=True)

        # The flow's own output is long, so it goes to a log beside the run.
        log = work / "flow.log"
        with open(log, "w") as stream:
            run = subprocess.run(["bash", str(RUN), str(work)], cwd=ROOT,
                                 stdout=stream, stderr=subprocess.STDOUT)
        if run.returncode != 0:
            tail = log.read_text(errors="replace").splitlines()[-20:]
            raise FlowError(f"flow/run.sh exited with {run.returncode}, see {log}\n" + "\n".join(tail))

        result = figures(*flow_folders(work))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.6f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.6f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
