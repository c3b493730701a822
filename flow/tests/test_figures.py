import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "flow" / "figures.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

SLACKS = {"setup_slow_ns": 6.637, "hold_slow_ns": 0.291, "setup_fast_ns": 8.652,
          "hold_fast_ns": 0.132}


def write_run(work, slacks=SLACKS, unrouted=0, drc_errors=0, setup_ws=6.637, hold_ws=0.132):
    logs = work / "logs" / "sky130hd" / "nahla_ctl" / "base"
    reports = work / "reports" / "sky130hd" / "nahla_ctl" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws}))
    (logs / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors__iter:0": 24,
         "detailedroute__route__drc_errors": drc_errors}))
    lines = [f"{name} = {value:.4f}" for name, value in slacks.items()]
    lines.append(f"unrouted_nets = {unrouted}")
    (reports / "6_figures.rpt").write_text("\n".join(lines) + "\n")
    return logs, reports


def run(work):
    return subprocess.run([sys.executable, str(SCRIPT), str(work)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, result.stdout.splitlines()) if match}


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), result.stderr
    assert message in lines[0]


# Figures

def test_clean_run(tmp_path):
    write_run(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["worst_slack_ns"] == pytest.approx(0.132)
    assert values["violations"] == 0
    assert values["setup_slow_ns"] == pytest.approx(6.637)


def test_violations_add(tmp_path):
    write_run(tmp_path, unrouted=2, drc_errors=3)
    values = figures(run(tmp_path))
    assert values["drc_errors"] == 3
    assert values["unrouted_nets"] == 2
    assert values["violations"] == 5


@pytest.mark.parametrize("corner", ["slow", "fast"])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_of_each_corner_and_check(tmp_path, corner, check):
    slacks = dict.fromkeys(SLACKS, 1.0)
    slacks[f"{check}_{corner}_ns"] = -0.25
    write_run(tmp_path, slacks=slacks, setup_ws=1.0, hold_ws=1.0)
    assert figures(run(tmp_path))["worst_slack_ns"] == pytest.approx(-0.25)


@pytest.mark.parametrize("setup_ws, hold_ws", [(-0.4, 0.3), (0.3, -0.4)])
def test_worst_of_flow_metrics(tmp_path, setup_ws, hold_ws):
    write_run(tmp_path, slacks=dict.fromkeys(SLACKS, 1.0), setup_ws=setup_ws, hold_ws=hold_ws)
    assert figures(run(tmp_path))["worst_slack_ns"] == pytest.approx(-0.4)


# Missing and garbled reports

@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_metrics(tmp_path, name):
    logs, _ = write_run(tmp_path)
    (logs / name).unlink()
    assert_fails(run(tmp_path), f"{name}: cannot be read")


def test_missing_report(tmp_path):
    _, reports = write_run(tmp_path)
    (reports / "6_figures.rpt").unlink()
    assert_fails(run(tmp_path), "6_figures.rpt: cannot be read")


def test_garbled_metrics(tmp_path):
    logs, _ = write_run(tmp_path)
    text = (logs / "6_report.json").read_text()
    (logs / "6_report.json").write_text(text[: len(text) // 2])
    assert_fails(run(tmp_path), "6_report.json: not JSON")


def test_missing_corner(tmp_path):
    slacks = {name: value for name, value in SLACKS.items() if "fast" not in name}
    write_run(tmp_path, slacks=slacks)
    assert_fails(run(tmp_path), "no setup_fast_ns")


def test_missing_drc_count(tmp_path):
    logs, _ = write_run(tmp_path)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__net": 52}))
    assert_fails(run(tmp_path), "no detailedroute__route__drc_errors")


def test_slack_not_a_number(tmp_path):
    _, reports = write_run(tmp_path)
    text = (reports / "6_figures.rpt").read_text()
    (reports / "6_figures.rpt").write_text(text.replace("0.1320", "nan"))
    assert_fails(run(tmp_path), "hold_fast_ns is nan")


def test_unrouted_not_a_count(tmp_path):
    _, reports = write_run(tmp_path)
    text = (reports / "6_figures.rpt").read_text()
    (reports / "6_figures.rpt").write_text(text.replace("unrouted_nets = 0", "unrouted_nets = -1"))
    assert_fails(run(tmp_path), "unrouted_nets is -1, not a count")


def test_empty_report(tmp_path):
    _, reports = write_run(tmp_path)
    (reports / "6_figures.rpt").write_text("")
    assert_fails(run(tmp_path), "no setup_slow_ns")
