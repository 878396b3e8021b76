# ==============================================================================
# test_flow_bench.py  --  slack and violation figures of the flow bench
# ==============================================================================

import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
SCRIPT = ROOT / "benches/flow.py"

spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def folder(tmp_path, *cases):
    """Copy of the cases, later ones over earlier, with stand-in results."""
    work = tmp_path / "work"
    work.mkdir()
    for case in cases:
        for path in (CASES / case).iterdir():
            shutil.copy(path, work / path.name)
    (work / "6_final.odb").write_text("odb stand-in\n")
    (work / "6_final.gds").write_text("gds stand-in\n")
    return work


def figures(work):
    return flow.figures(work, work, work)


def corner_report(path, slack, unit="ns"):
    lines = [f"time_unit {unit}"]
    lines += [f"{corner} {check} {value}" for (corner, check), value in slack.items()]
    path.write_text("\n".join(lines) + "\n")


def set_metric(path, key, value):
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_answer(tmp_path):
    result = figures(folder(tmp_path, "known"))
    assert result["setup_slack_ns"] == pytest.approx(412.5, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.0625, abs=1e-9)
    assert result["violations"] == 2 + 1 + 3


def test_picoseconds_convert_once(tmp_path):
    result = figures(folder(tmp_path, "known", "picoseconds"))
    assert result["setup_slack_ns"] == pytest.approx(412.5, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.0625, abs=1e-9)


@pytest.mark.parametrize("text, scale", [("ns", 1.0), ("1ns", 1.0), ("1ps", 1e-3), ("10ps", 1e-2), ("1us", 1e3)])
def test_time_units(text, scale):
    assert flow.ns_per_unit(text) == pytest.approx(scale)


# ------------------------------------------------------------------------------
# Unit slips
# ------------------------------------------------------------------------------

def test_metric_unit_slip_fails(tmp_path):
    work = folder(tmp_path, "known")
    set_metric(work / "2_1_floorplan.json", "run__flow__platform__time_units", "1ps")
    with pytest.raises(flow.FlowError, match="disagrees"):
        figures(work)


def test_report_unit_slip_fails(tmp_path):
    work = folder(tmp_path, "known")
    text = (work / "6_corner_slack.rpt").read_text().replace("time_unit ns", "time_unit ps")
    (work / "6_corner_slack.rpt").write_text(text)
    with pytest.raises(flow.FlowError, match="disagrees"):
        figures(work)


def test_doubled_metric_fails(tmp_path):
    work = folder(tmp_path, "known")
    set_metric(work / "6_report.json", "finish__timing__setup__ws", 825.0)
    with pytest.raises(flow.FlowError, match="disagrees"):
        figures(work)


def test_negative_slack_keeps_its_sign(tmp_path):
    work = folder(tmp_path, "known")
    slack = {("slow", "setup"): 412.5, ("slow", "hold"): -0.03, ("fast", "setup"): 430.0, ("fast", "hold"): 0.02}
    corner_report(work / "6_corner_slack.rpt", slack)
    set_metric(work / "6_report.json", "finish__timing__hold__ws", -0.03)
    assert figures(work)["hold_slack_ns"] == pytest.approx(-0.03, abs=1e-9)


# ------------------------------------------------------------------------------
# Worst of the corners
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [(1.5, 2.5), (2.5, 1.5)])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_corner_either_order(tmp_path, check, slow, fast):
    slack = {(corner, name): 100.0 for corner in ("slow", "fast") for name in ("setup", "hold")}
    slack[("slow", check)] = slow
    slack[("fast", check)] = fast
    corner_report(tmp_path / "slack.rpt", slack)
    assert flow.worst(flow.read_corner_slack(tmp_path / "slack.rpt"), check) == pytest.approx(1.5)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["2_1_floorplan.json", "6_report.json", "6_corner_slack.rpt", "5_2_route.json",
                                  "5_route_drc.rpt", "5_3_fillcell.json", "6_final.odb", "6_final.gds"])
def test_missing_file_fails(tmp_path, name):
    work = folder(tmp_path, "known")
    (work / name).unlink()
    with pytest.raises(flow.FlowError):
        figures(work)


def test_empty_layout_fails(tmp_path):
    work = folder(tmp_path, "known")
    (work / "6_final.gds").write_text("")
    with pytest.raises(flow.FlowError):
        figures(work)


@pytest.mark.parametrize("text", [
    "time_unit ns\nslow setup 412.5\nslow hold 0.25\nfast setup 430.0\n",
    "time_unit ns\nslow setup 412.5\nslow hold 0.25\nfast setup 430.0\nfast hold nan\n",
    "time_unit ns\nslow setup 412.5\nslow hold 0.25\nfast setup 430.0\nfast hold 0.O6\n",
    "time_unit ns\nslow setup 412.5\nslow hold 0.25\nfast setup 430.0\nfast hold 0.06\nfast hold 0.07\n",
    "time_unit ns\nslow setup 412.5\nslow hold 0.25\nfast setup 430.0\nfast hold 0.06\ntypical hold 0.5\n",
    "slow setup 412.5\nslow hold 0.25\nfast setup 430.0\nfast hold 0.06\n",
    "time_unit xs\nslow setup 412.5\nslow hold 0.25\nfast setup 430.0\nfast hold 0.06\n",
    "",
])
def test_garbled_corner_report_fails(tmp_path, text):
    (tmp_path / "slack.rpt").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.read_corner_slack(tmp_path / "slack.rpt")


@pytest.mark.parametrize("name, key, value", [
    ("6_report.json", "finish__timing__hold__ws", "0.0625"),
    ("6_report.json", "finish__timing__hold__ws", None),
    ("2_1_floorplan.json", "run__flow__platform__time_units", 1),
    ("5_2_route.json", "detailedroute__route__drc_errors", -2),
    ("5_2_route.json", "detailedroute__antenna__violating__nets", 1.5),
    ("5_3_fillcell.json", "design__violations", True),
])
def test_garbled_metric_fails(tmp_path, name, key, value):
    work = folder(tmp_path, "known")
    set_metric(work / name, key, value)
    with pytest.raises(flow.FlowError):
        figures(work)


@pytest.mark.parametrize("name, key", [
    ("6_report.json", "finish__timing__setup__ws"),
    ("2_1_floorplan.json", "run__flow__platform__time_units"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("5_3_fillcell.json", "design__violations"),
])
def test_missing_metric_fails(tmp_path, name, key):
    work = folder(tmp_path, "known")
    metrics = json.loads((work / name).read_text())
    del metrics[key]
    (work / name).write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError):
        figures(work)


def test_truncated_json_fails(tmp_path):
    work = folder(tmp_path, "known")
    text = (work / "5_2_route.json").read_text()
    (work / "5_2_route.json").write_text(text[: len(text) // 2])
    with pytest.raises(flow.FlowError):
        figures(work)


def test_drc_report_against_metric(tmp_path):
    work = folder(tmp_path, "known")
    set_metric(work / "5_2_route.json", "detailedroute__route__drc_errors", 0)
    with pytest.raises(flow.FlowError, match="lists 2"):
        figures(work)


def test_bench_without_run_folder_prints_nothing():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert run.stdout == ""
