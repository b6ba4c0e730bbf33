"""Sequencer flow figures: per-corner slacks and routing counts."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flow import figures  # noqa: E402
from flow.figures import FigureError  # noqa: E402


def corner_report(corner, setup, hold, unannotated=0, partial=0):
    """A per-corner report as the timing session writes it, paths cut short."""
    return f"""OpenROAD 26Q2
corner {corner}
Found {unannotated} unannotated drivers.
Found {partial} partially unannotated drivers.
Startpoint: iso$_DFF_PN1_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: iso (output port clocked by clk)
                      -4.0000   16.0000   output external delay
                                {setup:.4f}   slack (MET)
Startpoint: valid_meta$_DFF_PN0_
                                 {hold:.4f}   slack (MET)
worst slack max {setup:.4f}
worst slack min {hold:.4f}
"""


def route_metrics(drc=0, antenna=0, **extra):
    """A route metrics JSON with the two counts."""
    metrics = {
        "detailedroute__route__drc_errors__iter:0": 10,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
        "detailedroute__antenna__violating__pins": 99,
    }
    metrics.update(extra)
    return json.dumps(metrics)


# Known reports

def test_corner_reads_setup_and_hold():
    print("reading a slow-corner report")
    assert figures.read_corner(corner_report("slow", 15.1534, 0.2928), "slow") == (15.1534, 0.2928)


def test_corner_keeps_negative_slack():
    print("reading a report with negative slack")
    assert figures.read_corner(corner_report("fast", -0.0125, -1.5), "fast") == (-0.0125, -1.5)


def test_route_adds_drc_and_antenna_counts():
    print("adding DRC errors and antenna nets, not the first iteration or pins")
    assert figures.read_route(route_metrics(drc=3, antenna=4)) == 7
    assert figures.read_route(route_metrics()) == 0


# Worst over corners

@pytest.mark.parametrize("slacks", [(15.1534, 15.6416), (15.6416, 15.1534)])
def test_worst_takes_smallest_in_either_order(slacks):
    print(f"worst of {slacks}")
    assert figures.worst(list(slacks)) == 15.1534


@pytest.mark.parametrize("slacks", [(0.2, -0.3), (-0.3, 0.2)])
def test_worst_takes_negative_in_either_order(slacks):
    print(f"worst of {slacks}")
    assert figures.worst(list(slacks)) == -0.3


def test_worst_of_nothing_fails():
    with pytest.raises(FigureError):
        figures.worst([])


# Missing and garbled reports

def test_corner_of_another_name_fails():
    with pytest.raises(FigureError, match="not of corner"):
        figures.read_corner(corner_report("fast", 15.0, 0.1), "slow")


@pytest.mark.parametrize("line", ["worst slack max 15.1534\n", "worst slack min 0.2928\n", "corner slow\n",
                                  "Found 0 unannotated drivers.\n"])
def test_corner_without_a_line_fails(line):
    print(f"report without {line.strip()!r}")
    text = corner_report("slow", 15.1534, 0.2928)
    assert line in text
    with pytest.raises(FigureError):
        figures.read_corner(text.replace(line, ""), "slow")


@pytest.mark.parametrize("text", ["", "worst slack max INF\nworst slack min INF\n",
                                  corner_report("slow", 1.0, 0.1).replace("worst slack min 0.1000", "worst slack min x")])
def test_garbled_corner_fails(text):
    with pytest.raises(FigureError):
        figures.read_corner(text, "slow")


def test_corner_with_two_worst_lines_fails():
    text = corner_report("slow", 15.1534, 0.2928) + "worst slack max 1.0\n"
    with pytest.raises(FigureError, match="one worst slack max"):
        figures.read_corner(text, "slow")


@pytest.mark.parametrize("unannotated, partial", [(3, 0), (0, 1)])
def test_corner_without_parasitics_fails(unannotated, partial):
    with pytest.raises(FigureError, match="SPEF"):
        figures.read_corner(corner_report("slow", 15.1534, 0.2928, unannotated, partial), "slow")


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    "[]",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps({"detailedroute__antenna__violating__nets": 0}),
    route_metrics(drc="0"),
    route_metrics(drc=None),
    route_metrics(antenna=-1),
    route_metrics(drc=True),
])
def test_garbled_route_fails(text):
    with pytest.raises(FigureError):
        figures.read_route(text)


# Whole command

def write_reports(folder, slow, fast, route):
    (folder / "timing.slow.rpt").write_text(slow)
    (folder / "timing.fast.rpt").write_text(fast)
    (folder / "5_2_route.json").write_text(route)
    return ["--route", str(folder / "5_2_route.json"),
            "--corner", "slow", str(folder / "timing.slow.rpt"),
            "--corner", "fast", str(folder / "timing.fast.rpt")]


def test_main_prints_each_figure_once(tmp_path, capsys):
    print("whole command on known reports")
    argv = write_reports(tmp_path, corner_report("slow", 15.1534, 0.2928), corner_report("fast", 15.6416, 0.1236),
                         route_metrics(drc=1, antenna=2))
    assert figures.main(argv) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert lines == ["setup_slack_ns = 15.1534", "hold_slack_ns = 0.1236", "violations = 3"]


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    argv = write_reports(tmp_path, corner_report("slow", 15.1534, 0.2928), corner_report("fast", 15.6416, 0.1236),
                         route_metrics())
    (tmp_path / "timing.fast.rpt").unlink()
    assert figures.main(argv) == 1
    assert " = " not in capsys.readouterr().out


def test_main_fails_on_a_garbled_route(tmp_path, capsys):
    argv = write_reports(tmp_path, corner_report("slow", 15.1534, 0.2928), corner_report("fast", 15.6416, 0.1236),
                         "{}")
    assert figures.main(argv) == 1
    assert " = " not in capsys.readouterr().out
