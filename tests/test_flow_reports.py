"""Flow report reading tests."""

import importlib.util
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 797.
[INFO DRT-0195] Start 4th optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

CORNER_REPORT = """\
time unit: ns
corner slow setup_slack 28.1581
corner slow hold_slack 0.2479
corner fast setup_slack 31.3284
corner fast hold_slack 0.1018
Startpoint: counter.rise_reset_sync[1]$_DFF_PN0_
"""

FINISH_REPORT = """\
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 28.16

==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Path Type: min
Corner: fast
-----------------------------------------------------------------------------
                                  0.10   slack (MET)


==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
                                 28.16   slack (MET)
"""

REPORT_LOG = """\
Cell type report:                       Count       Area
  Fill cell                             13995   49315.39
  Sequential cell                         443   21702.04
  Total                                 16774   98790.45
Design area 49475 um^2 50% utilization.
"""


def test_route_counts():
    # Take the last iteration and the last antenna check
    assert flow.route_violations(ROUTE_LOG, "") == 0
    assert flow.antenna_violations(ROUTE_LOG) == 0


def test_route_report_must_agree():
    # List two violations against a log that counts two, then one
    report = "violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal Spacing\n"
    log = "[INFO DRT-0199]   Number of violations = 2.\n"
    assert flow.route_violations(log, report) == 2
    with pytest.raises(flow.FlowError):
        flow.route_violations(log.replace("= 2.", "= 1."), report)


def test_route_sections_missing():
    with pytest.raises(flow.FlowError):
        flow.route_violations("", "")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(ROUTE_LOG.replace("ANT-0002", "ANT-0009"))


def test_corner_slacks():
    slacks = flow.corner_slacks(CORNER_REPORT)
    assert slacks == {"slow": (28.1581, 0.2479), "fast": (31.3284, 0.1018)}


def test_corner_missing():
    # Drop the fast corner's hold line
    text = CORNER_REPORT.replace("corner fast hold_slack 0.1018\n", "")
    with pytest.raises(flow.FlowError, match="hold slack at the fast corner"):
        flow.corner_slacks(text)


def test_corner_garbled_number():
    text = CORNER_REPORT.replace("28.1581", "28.1.581")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


def test_corner_unit():
    with pytest.raises(flow.FlowError, match="time unit"):
        flow.corner_slacks(CORNER_REPORT.replace("time unit: ns", "time unit: ps"))


def test_finish_slacks():
    assert flow.finish_slacks(FINISH_REPORT) == (28.16, 0.10)


@pytest.mark.parametrize("first, second", [("0.11", "0.10"), ("0.10", "0.11")])
def test_finish_hold_slack_is_the_least_of_the_clock_groups(first, second):
    text = FINISH_REPORT.replace(
        "                                  0.10   slack (MET)\n",
        f"                                  {first}   slack (MET)\n"
        f"                                  {second}   slack (MET)\n")
    assert flow.finish_slacks(text) == (28.16, 0.10)


def test_finish_hold_section_missing():
    text = FINISH_REPORT.replace("report_checks -path_delay min", "report_checks -unconstrained")
    with pytest.raises(flow.FlowError, match="hold path section"):
        flow.finish_slacks(text)


def test_finish_garbled_setup():
    with pytest.raises(flow.FlowError):
        flow.finish_slacks(FINISH_REPORT.replace("worst slack max 28.16", "worst slack max 28,16"))


def test_design_size():
    # Leave the fill cells out of the count
    assert flow.design_size(REPORT_LOG) == (49475.0, 2779)
    with pytest.raises(flow.FlowError):
        flow.design_size(REPORT_LOG.replace("Cell type report", "Cell report"))


def test_timer_warnings(tmp_path):
    # Keep the router's warnings, and flag a pattern that matches nothing
    (tmp_path / "5_2_route.log").write_text("[WARNING DRT-0349] LEF58_ENCLOSURE skipped\n")
    assert flow.timer_warnings(tmp_path) == []
    (tmp_path / "1_synth.log").write_text("[WARNING STA-0363] pin 'x/D' not found.\n")
    assert flow.timer_warnings(tmp_path) == ["1_synth.log: [WARNING STA-0363] pin 'x/D' not found."]


def test_electrical_violations():
    report = ("max slew violation count 0\nmax fanout violation count 1\n"
              "max cap violation count 0\n")
    assert flow.electrical_violations(report) == 1
    with pytest.raises(flow.FlowError, match="cap"):
        flow.electrical_violations(report.replace("max cap", "max capacitance"))


def test_derates():
    flow.check_derates("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(flow.FlowError, match="-late"):
        flow.check_derates("set_timing_derate -early 0.9500\n")


def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "6_finish.rpt")


def test_stage_lines():
    assert flow.stage_started("Running detail_route.tcl, stage 5_2_route") == "5_2_route"
    assert flow.stage_started("/opt/orfs/flow/scripts/synth.sh /opt/orfs/flow/scripts/synth.tcl "
                              "/work/logs/ihp-sg13g2/thermo/base/1_2_yosys.log") == "1_2_yosys"
    assert flow.stage_started("[INFO DRT-0195] Start 0th optimization iteration.") is None


def test_time_out(tmp_path, monkeypatch):
    # Give a make that sleeps a time-out far shorter than its sleep
    (tmp_path / "Makefile").write_text("finish:\n\tsleep 30\n")
    monkeypatch.setattr(flow, "MINUTES", 0.02)
    started = time.monotonic()
    with pytest.raises(flow.FlowError, match="time-out"):
        flow.run_flow(tmp_path, tmp_path)
    assert time.monotonic() - started < 10


def test_failed_make(tmp_path):
    # Run make in a folder without the flow
    with pytest.raises(flow.FlowError, match="exited with"):
        flow.run_flow(tmp_path, tmp_path)


def test_stage_missing(tmp_path):
    # Let make succeed without running a stage
    (tmp_path / "Makefile").write_text("finish:\n\t@echo Running floorplan.tcl, stage 2_1_floorplan\n")
    with pytest.raises(flow.FlowError, match="did not each run once"):
        flow.run_flow(tmp_path, tmp_path)
