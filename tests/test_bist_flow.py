"""Tests of the self-test flow's report readers on known and broken reports."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bist_flow", ROOT / "flow" / "bist_flow.py")
bist_flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bist_flow)

STA_LOG = """\
Startpoint: bist.running (rising edge-triggered flip-flop clocked by clk)
            1.203   slack (MET)
setup_slack 1.2034e-09
hold_slack 4.914e-10
"""

ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 2.\n"
ROUTE_REPORT = "violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal Spacing\n\tsrcs: net3\n"


@pytest.fixture
def paths(tmp_path):
    found = bist_flow.folders(tmp_path)
    for folder in found.values():
        folder.mkdir(parents=True)
    return found


def test_slacks_known_answer():
    print("reading setup and hold slack")
    setup, hold = bist_flow.slacks(STA_LOG, "log")
    assert setup == pytest.approx(1.2034)
    assert hold == pytest.approx(0.4914)


@pytest.mark.parametrize("setup, hold", [("1.2034e-09", "4.914e-10"), ("4.914e-10", "1.2034e-09"),
                                         ("-3.1e-11", "2.5e-10"), ("2.5e-10", "-3.1e-11")])
def test_worst_slack_takes_the_smaller_in_either_order(setup, hold):
    print(f"picking the worst of setup {setup} s and hold {hold} s")
    text = STA_LOG.replace("setup_slack 1.2034e-09", f"setup_slack {setup}").replace("hold_slack 4.914e-10", f"hold_slack {hold}")
    assert bist_flow.worst_slack(text, "log", "slow") == pytest.approx(min(float(setup), float(hold)) * 1e9)


@pytest.mark.parametrize("text", [
    "",
    STA_LOG.replace("hold_slack 4.914e-10\n", ""),
    STA_LOG.replace("4.914e-10", "garbled"),
    STA_LOG + "hold_slack 1e-9\n",
    STA_LOG.replace("4.914e-10", "1e+30"),
    STA_LOG + "Warning: There are 3 unconstrained endpoints.\n",
    "Error: sta.tcl, 4 cannot read file 6_final.spef\n" + STA_LOG,
])
def test_broken_timing_log_fails(text):
    with pytest.raises(bist_flow.FlowError):
        bist_flow.slacks(text, "log")


def test_route_violations_take_the_last_count(paths):
    (paths["logs"] / "5_2_route.log").write_text(ROUTE_LOG)
    (paths["reports"] / "5_route_drc.rpt").write_text(ROUTE_REPORT)
    assert bist_flow.route_violations(paths) == 2


@pytest.mark.parametrize("log, report", [
    (None, ""),
    ("routing done\n", ""),
    (ROUTE_LOG, ROUTE_REPORT + "violation type: Short\n"),
    (ROUTE_LOG, None),
    ("[INFO DRT-0199]   Number of violations = 0.\n", None),
])
def test_broken_route_reports_fail(paths, log, report):
    if log is not None:
        (paths["logs"] / "5_2_route.log").write_text(log)
    if report is not None:
        (paths["reports"] / "5_route_drc.rpt").write_text(report)
    with pytest.raises(bist_flow.FlowError):
        bist_flow.route_violations(paths)


def test_clean_route_known_answer(paths):
    (paths["logs"] / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    (paths["reports"] / "5_route_drc.rpt").write_text("")
    assert bist_flow.route_violations(paths) == 0


def test_drc_count_known_answer(paths):
    (paths["reports"] / "6_drc_count.rpt").write_text("3\n")
    (paths["reports"] / "6_drc.lyrdb").write_text("<?xml version='1.0'?>\n<report-database>\n</report-database>\n")
    assert bist_flow.drc_violations(paths) == 3


@pytest.mark.parametrize("count, database", [
    (None, "<report-database>"),
    ("3\n", None),
    ("", "<report-database>"),
    ("three\n", "<report-database>"),
    ("0\n", "garbled"),
])
def test_broken_drc_reports_fail(paths, count, database):
    if count is not None:
        (paths["reports"] / "6_drc_count.rpt").write_text(count)
    if database is not None:
        (paths["reports"] / "6_drc.lyrdb").write_text(database)
    with pytest.raises(bist_flow.FlowError):
        bist_flow.drc_violations(paths)


def test_cell_count_known_answer(paths):
    (paths["reports"] / "synth_stat.txt").write_text("      164        - wires\n      170 1.41E+03 cells\n")
    assert bist_flow.cell_count(paths) == 170


def test_missing_cell_count_fails(paths):
    (paths["reports"] / "synth_stat.txt").write_text("Chip area 1410.1\n")
    with pytest.raises(bist_flow.FlowError):
        bist_flow.cell_count(paths)
