# The flow_* case files are trimmed output of OpenROAD 26Q2 on lna_ctrl:
# flow_sta_slow.log and flow_sta_fast.log from flow/sta.tcl, flow_route_clean.log
# from the detailed router's log of flow/run.sh (7 violations after the first
# iteration, 0 after the second) with its empty report flow_route_clean_drc.rpt,
# and flow_route_iter0.log with flow_route_iter0_drc.rpt from detailed_route
# -droute_end_iter 0 on the same globally routed database (7 violations left).
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SLOW = CASES / "flow_sta_slow.log"
FAST = CASES / "flow_sta_fast.log"
CLEAN_LOG = CASES / "flow_route_clean.log"
ITER0_LOG = CASES / "flow_route_iter0.log"
ITER0_DRC = CASES / "flow_route_iter0_drc.rpt"


def sta(path):
    return flow_report.read_sta(path.read_text(), path.name)


def run_main(capsys, *arguments):
    code = flow_report.main(list(arguments))
    output = capsys.readouterr().out
    return code, output


# KNOWN REPORTS

def test_known_timing_logs():
    slow = sta(SLOW)
    fast = sta(FAST)
    assert slow["corner"] == "slow"
    assert slow["setup_ns"] == 23.8289
    assert slow["hold_ns"] == 0.3563
    assert fast["corner"] == "fast"
    assert fast["setup_ns"] == 24.3628
    assert fast["hold_ns"] == 0.1185
    assert slow["cells"] == fast["cells"] == 58
    assert slow["cell_area_um2"] == 1055.981
    assert slow["die_area_um2"] == 10000.0


def test_last_count_of_the_router_wins():
    assert flow_report.read_route_log(CLEAN_LOG.read_text(), "clean") == 0


def test_known_router_report_agrees_with_its_log():
    assert flow_report.read_route_log(ITER0_LOG.read_text(), "log") == 7
    assert flow_report.read_route_drc(ITER0_DRC.read_text(), "report") == 7
    assert flow_report.read_route_drc("", "empty") == 0


def test_known_figures_from_main(capsys):
    empty = CASES / "flow_route_clean_drc.rpt"
    assert empty.read_text() == ""
    code, output = run_main(capsys, "--sta", str(SLOW), str(FAST),
                            "--route-log", str(CLEAN_LOG), "--route-drc", str(empty))
    assert code == 0
    assert output.splitlines() == [
        "setup_slack_ns = 23.8289",
        "hold_slack_ns = 0.1185",
        "route_violations = 0",
        "cells = 58",
        "cell_area_um2 = 1055.981",
        "die_area_um2 = 10000",
    ]


def test_violations_reach_the_figure(capsys):
    code, output = run_main(capsys, "--sta", str(SLOW), str(FAST),
                            "--route-log", str(ITER0_LOG), "--route-drc", str(ITER0_DRC))
    assert code == 0
    assert "route_violations = 7" in output.splitlines()


# WORST OF BOTH CORNERS

def report(corner, setup, hold):
    return {"corner": corner, "setup_ns": setup, "hold_ns": hold,
            "cells": 58, "cell_area_um2": 1055.981, "die_area_um2": 10000.0}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_setup_and_hold_in_either_order(order):
    pair = [report("slow", 1.5, 0.4), report("fast", 2.5, 0.2)][::order]
    values = flow_report.figures(pair, 0, 0)
    assert values["setup_slack_ns"] == 1.5
    assert values["hold_slack_ns"] == 0.2
    swapped = [report("slow", 2.5, 0.2), report("fast", 1.5, 0.4)][::order]
    values = flow_report.figures(swapped, 0, 0)
    assert values["setup_slack_ns"] == 1.5
    assert values["hold_slack_ns"] == 0.2


def test_negative_slack_is_the_worst():
    values = flow_report.figures([report("slow", -0.3, 0.1), report("fast", 0.2, -0.05)], 0, 0)
    assert values["setup_slack_ns"] == -0.3
    assert values["hold_slack_ns"] == -0.05


# MISSING OR GARBLED INPUT FAILS

@pytest.mark.parametrize("old, new", [
    ("worst slack max 23.8289", "worst slack max 23.82.89"),
    ("worst slack max 23.8289", "worst slack max INF"),
    ("worst slack min 0.3563", "worst slack min"),
    ("worst slack min 0.3563", "worst slack min -nan"),
    ("worst slack min 0.3563\n", ""),
    ("corner slow\n", ""),
    ("cells 58", "cells 58.5"),
    ("die area 10000.000\n", "die area 10000.000\ncells 58\n"),
    ("corner slow\n", "corner slow\nError: sta.tcl, 12 can't read\n"),
])
def test_garbled_timing_log_fails(old, new):
    text = SLOW.read_text()
    assert old in text
    with pytest.raises(ReportError):
        flow_report.read_sta(text.replace(old, new), "garbled")


@pytest.mark.parametrize("changes", [
    [("Number of violations = 0.", "Number of violations = none.")],
    [("[INFO DRT-0198] Complete detail routing.", "")],
    [("[INFO DRT-0199]   Number of violations = 7.", ""), ("[INFO DRT-0199]   Number of violations = 0.", "")],
])
def test_garbled_router_log_fails(changes):
    text = CLEAN_LOG.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(ReportError):
        flow_report.read_route_log(text, "garbled")


def test_router_log_without_count_fails():
    with pytest.raises(ReportError):
        flow_report.read_route_log("[INFO DRT-0198] Complete detail routing.\n", "short")


@pytest.mark.parametrize("old, new", [
    ("on Layer Metal2\n", "on Layer\n"),
    ("violation type: Short\n", "violation type Short\n"),
    ("\tsrcs: net:_17_ net:test_last\n", ""),
    ("violation type: Short\n", "violation type: Short\nDRC report truncated\n"),
])
def test_garbled_router_report_fails(old, new):
    text = ITER0_DRC.read_text()
    assert old in text
    with pytest.raises(ReportError):
        flow_report.read_route_drc(text.replace(old, new, 1), "garbled")


def test_log_and_report_that_disagree_fail():
    with pytest.raises(ReportError):
        flow_report.figures([report("slow", 1, 1), report("fast", 1, 1)], 0, 7)


@pytest.mark.parametrize("names", [("slow",), ("slow", "slow"), ("slow", "typ")])
def test_wrong_corners_fail(names):
    with pytest.raises(ReportError):
        flow_report.figures([report(name, 1, 1) for name in names], 0, 0)


def test_cells_that_differ_between_corners_fail():
    other = report("fast", 1, 1) | {"cells": 59}
    with pytest.raises(ReportError):
        flow_report.figures([report("slow", 1, 1), other], 0, 0)


@pytest.mark.parametrize("missing", ["sta", "route-log", "route-drc"])
def test_missing_file_prints_no_figure(capsys, tmp_path, missing):
    paths = {"sta": str(FAST), "route-log": str(CLEAN_LOG), "route-drc": str(CASES / "flow_route_clean_drc.rpt")}
    paths[missing] = str(tmp_path / "absent")
    code, output = run_main(capsys, "--sta", str(SLOW), paths["sta"],
                            "--route-log", paths["route-log"], "--route-drc", paths["route-drc"])
    assert code == 1
    assert output == ""
