import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402
from flow_figures import FigureError  # noqa: E402

# Cut from a detailed route stopped after its first iteration
DRC_REPORT = """\
violation type: Short
\tsrcs: net:_018_ net:_019_
\tbbox = (41.1000, 20.1600) - (41.2400, 20.3000) on Layer met1
violation type: Short
\tsrcs: net:count\\[1\\] net:net2
\tbbox = (36.5000, 33.7650) - (36.6400, 33.9050) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_023_
\tbbox = (35.7200, 33.4200) - (35.7350, 33.6050) on Layer met1
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

STA_LOG = """\
[INFO ORD-0030] Using 2 thread(s).
Found 0 unannotated drivers.
                           0.15   slack (MET)
slack setup 49.78731168257746
slack hold 0.1455638428772363
cells 47
core_area_um2 1506.4448
"""


def write(path, text):
    path.write_text(text)
    return path


def test_drc_report_count(tmp_path):
    assert flow_figures.drc_count(write(tmp_path / "drc.rpt", DRC_REPORT)) == 3


def test_clean_drc_report(tmp_path):
    assert flow_figures.drc_count(write(tmp_path / "drc.rpt", "")) == 0


def test_missing_drc_report(tmp_path):
    with pytest.raises(FigureError, match="drc.rpt"):
        flow_figures.drc_count(tmp_path / "drc.rpt")


@pytest.mark.parametrize(
    "text",
    [
        DRC_REPORT.replace("on Layer met1", "on met1", 1),
        DRC_REPORT + "Total violations: 3\n",
        DRC_REPORT.replace("\tbbox = (41.1000, 20.1600) - (41.2400, 20.3000) on Layer met1\n", ""),
        "\tsrcs: net:_018_\n",
    ],
    ids=["bbox", "extra line", "no bbox", "no type"],
)
def test_garbled_drc_report(tmp_path, text):
    with pytest.raises(FigureError):
        flow_figures.drc_count(write(tmp_path / "drc.rpt", text))


def test_antenna_count_is_the_last_check(tmp_path):
    log = write(tmp_path / "route.log", ROUTE_LOG)
    report = write(tmp_path / "antennas.log", "")
    assert flow_figures.antenna_count(log, report) == 0

    write(log, ROUTE_LOG + "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n")
    write(report, "Net: net7\n  Pin: _12_/A\n")
    assert flow_figures.antenna_count(log, report) == 3


def test_antenna_count_refuses(tmp_path):
    log = write(tmp_path / "route.log", ROUTE_LOG)
    with pytest.raises(FigureError, match="antennas.log"):
        flow_figures.antenna_count(log, tmp_path / "antennas.log")
    report = write(tmp_path / "antennas.log", "Net: net7\n")
    with pytest.raises(FigureError, match="does not agree"):
        flow_figures.antenna_count(log, report)
    write(log, "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(FigureError, match="no antenna check"):
        flow_figures.antenna_count(log, report)


def test_corner_figures(tmp_path):
    figures = flow_figures.corner_figures(write(tmp_path / "sta.log", STA_LOG))
    assert figures["slack setup"] == pytest.approx(49.7873, abs=1e-4)
    assert figures["slack hold"] == pytest.approx(0.1456, abs=1e-4)
    assert figures["cells"] == 47


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("slack hold 0.1455638428772363\n", "", "no slack hold"),
        ("slack hold 0.1455638428772363", "slack hold 1e+30", "no path"),
        ("slack hold 0.1455638428772363", "slack hold 0.14.5", "unreadable"),
        ("cells 47\n", "cells 47\ncells 48\n", "twice"),
    ],
)
def test_corner_figures_refuse(tmp_path, old, new, message):
    with pytest.raises(FigureError, match=message):
        flow_figures.corner_figures(write(tmp_path / "sta.log", STA_LOG.replace(old, new)))


def run_figures(tmp_path, drc_errors=3):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    write(reports / "5_route_drc.rpt", DRC_REPORT)
    write(reports / "drt_antennas.log", "")
    write(logs / "5_2_route.log", ROUTE_LOG)
    write(logs / "5_2_route.json", json.dumps({"detailedroute__route__drc_errors": drc_errors}))
    slow = write(tmp_path / "sta_slow.log", STA_LOG.replace("slack hold 0.1455638428772363", "slack hold 0.61"))
    fast = write(tmp_path / "sta_fast.log", STA_LOG)
    command = [sys.executable, str(ROOT / "scripts" / "flow_figures.py"), "--reports", str(reports)]
    command += ["--logs", str(logs), "--corner", f"slow={slow}", "--corner", f"fast={fast}"]
    return subprocess.run(command, capture_output=True, text=True)


def test_figure_lines(tmp_path):
    result = run_figures(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["violations = 3", "slack_ns = 0.146"]


def test_router_count_must_agree(tmp_path):
    result = run_figures(tmp_path, drc_errors=2)
    assert result.returncode != 0
    assert "router counted 2" in result.stderr
    assert "violations =" not in result.stdout
