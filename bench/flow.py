#!/usr/bin/env python3
"""Sensor logic flow bench."""

import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
TARGET = "finish"
STAGES = ["1_1_yosys_canonicalize", "1_2_yosys", "1_synth", "2_1_floorplan",
          "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
          "3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized",
          "3_5_place_dp", "4_1_cts", "5_1_grt", "5_2_route", "5_3_fillcell", "6_1_fill",
          "6_report", "6_1_merge"]
CORNERS = ["slow", "fast"]

# Time-out of the flow's make
# The flow took 14.7 minutes on an 8-core 2.0 GHz machine, 11 of them in detailed routing.
MINUTES = 40
FOLDER = Path("ihp-sg13g2") / "thermo" / "base"
DERATES = ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]
NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    """Raised when a flow step fails or a report is missing or can't be read."""


def read(path):
    """Return a report's text, or fail naming it."""
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def last_number(pattern, text, what):
    """Return the number of the last line that matches, or fail."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no line for {what}")
    try:
        return float(found[-1])
    except ValueError as error:
        raise FlowError(f"can't read {what} from {found[-1]!r}") from error


def route_violations(route_log, drc_report):
    """Count the detailed router's violations after its last iteration."""
    logged = last_number(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$",
                         route_log, "the router's violation count")
    if logged != int(logged) or logged < 0:
        raise FlowError(f"the router's violation count {logged} is not a count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != int(logged):
        raise FlowError(f"the route's DRC report lists {listed} violations "
                        f"and the router's log {int(logged)}")
    return listed


def antenna_violations(route_log):
    """Count the nets that the last antenna check flags."""
    nets = last_number(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$",
                       route_log, "the antenna check")
    if nets != int(nets) or nets < 0:
        raise FlowError(f"the antenna check's count {nets} is not a count")
    return int(nets)


def corner_slacks(report):
    """Read each corner's setup and hold slack in ns."""
    unit = re.findall(r"^time unit: (\S+)$", report, re.M)
    if unit != ["ns"]:
        raise FlowError(f"the corner report's time unit is {unit or 'missing'}, not ns")
    slacks = {}
    for corner in CORNERS:
        setup = last_number(rf"^corner {corner} setup_slack (\S+)$", report,
                            f"setup slack at the {corner} corner")
        hold = last_number(rf"^corner {corner} hold_slack (\S+)$", report,
                           f"hold slack at the {corner} corner")
        slacks[corner] = (setup, hold)
    return slacks


def finish_slacks(report):
    """Read the worst setup and hold slack of the flow's final report."""
    setup = last_number(rf"^worst slack max {NUMBER}$", report, "the final worst setup slack")
    section = re.search(r"^finish report_checks -path_delay min$(.*?)^={10,}$", report, re.M | re.S)
    if section is None:
        raise FlowError("the final report has no hold path section")
    # Take the least of the clock groups' paths, since the report lists one path per group
    holds = re.findall(rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)$", section[1], re.M)
    if not holds:
        raise FlowError("no line for the final worst hold slack")
    try:
        hold = min(float(value) for value in holds)
    except ValueError as error:
        raise FlowError(f"can't read the final hold slacks {holds!r}") from error
    return setup, hold


def design_size(report_log):
    """Read the design area and the cell count without fill."""
    area = last_number(rf"^Design area {NUMBER} um\^2 ", report_log, "the design area")
    table = re.search(r"^Cell type report:.*?^\s+Total\s+(\d+)\s", report_log, re.M | re.S)
    fill = re.search(r"^Cell type report:.*?^\s+Fill cell\s+(\d+)\s", report_log, re.M | re.S)
    if table is None:
        raise FlowError("the final log has no cell type report")
    cells = int(table[1]) - (int(fill[1]) if fill else 0)
    return area, cells


def timer_warnings(logs):
    """Return the timer's warnings and every error in the flow's logs."""
    # A pattern in the constraints that matches nothing only warns (STA-0363).
    found = []
    for log in sorted(logs.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            if re.match(r"^\[(WARNING STA|ERROR \w+)-\d+\]", line):
                found.append(f"{log.name}: {line}")
    return found


def electrical_violations(report):
    """Count the final slew, capacitance and fanout violations."""
    total = 0
    for limit in ["slew", "fanout", "cap"]:
        count = last_number(rf"^max {limit} violation count (\S+)$", report,
                            f"the final max {limit} violation count")
        if count != int(count) or count < 0:
            raise FlowError(f"the final max {limit} violation count {count} is not a count")
        total += int(count)
    return total


def check_derates(sdc):
    """Fail unless the final constraints carry the 5% derates."""
    for line in DERATES:
        if line not in sdc.splitlines():
            raise FlowError(f"the final constraints lack '{line}'")


def stage_started(line):
    """Return the flow stage that a line of make's output starts, if any."""
    match = (re.match(r"^Running \S+\.tcl, stage (\S+)$", line)
             or re.match(r"^\S+/scripts/synth\.sh \S+ \S+/(\S+)\.log$", line))
    if match:
        return match[1]
    if re.match(r"^\(env time .*klayout\.sh", line):
        return "6_1_merge"
    return None


def run_flow(flow_home, work):
    """Run the flow's finish target in one make, and print each stage as it starts."""
    # One make reads the RTL once, so an edit during the run can't restart it.
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", TARGET]
    log = work / "make.log"
    stages = []
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace", start_new_session=True)
    except OSError as error:
        raise FlowError(f"make could not run: {error}") from error
    started = time.monotonic()

    # Copy make's output to the log from a thread, so that the time-out holds
    def copy_output():
        with log.open("w") as handle:
            for line in process.stdout:
                handle.write(line)
                stage = stage_started(line.rstrip("\n"))
                if stage:
                    stages.append(stage)
                    print(f"stage {stage}: starting at {time.monotonic() - started:.0f} s", flush=True)

    reader = threading.Thread(target=copy_output)
    reader.start()
    try:
        code = process.wait(timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        reader.join()
        raise FlowError(f"the time-out of {MINUTES} minutes was reached, see {log}")
    reader.join()
    if code != 0:
        sys.stdout.write("".join(log.read_text(errors="replace").splitlines(True)[-30:]))
        raise FlowError(f"make {TARGET} exited with {code}, see {log}")

    # Check that every stage ran once
    missing = [stage for stage in STAGES if stage not in stages]
    repeated = sorted({stage for stage in stages if stages.count(stage) > 1})
    if missing or repeated:
        raise FlowError(f"the flow's stages did not each run once: missing {missing}, "
                        f"repeated {repeated}, see {log}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    print(f"working in {work}", flush=True)
    started = time.monotonic()

    try:
        # Find the flow and the kit
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not (Path(flow_home) / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not name the OpenROAD flow's folder")
        if not os.environ.get("PDK_ROOT"):
            raise FlowError("PDK_ROOT is not set")

        # Clear an earlier run, so that make redoes every step
        for name in ["logs", "objects", "reports", "results"]:
            shutil.rmtree(work / name, ignore_errors=True)

        # Run the flow
        run_flow(flow_home, work)

        # Read the final route
        # Violations are the detailed router's after its last iteration
        # (5_route_drc.rpt, checked against 5_2_route.log) plus the nets that
        # the flow's antenna check after routing flags (5_2_route.log).
        logs = work / "logs" / FOLDER
        reports = work / "reports" / FOLDER
        results = work / "results" / FOLDER
        route_log = read(logs / "5_2_route.log")
        drc = route_violations(route_log, read(reports / "5_route_drc.rpt"))
        antennas = antenna_violations(route_log)
        read(reports / "drt_antennas.log")
        print(f"route: {drc} DRC violations, {antennas} antenna violations", flush=True)

        # Fail on a constraint that the timer could not apply
        if not logs.is_dir() or not list(logs.glob("*.log")):
            raise FlowError(f"missing the flow's logs in {logs}")
        warnings = timer_warnings(logs)
        if warnings:
            print("\n".join(warnings), flush=True)
            raise FlowError(f"the flow's logs hold {len(warnings)} timer warnings or errors")

        # Read the final timing
        # Slacks come from the final report on extracted parasitics, with the derates
        # of the final constraints, and each corner's figure from 6_corner_slack.rpt.
        check_derates(read(results / "6_final.sdc"))
        slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
        setup = min(setup for setup, _ in slacks.values())
        hold = min(hold for _, hold in slacks.values())
        finish_report = read(reports / "6_finish.rpt")
        final_setup, final_hold = finish_slacks(finish_report)
        if abs(final_setup - setup) > 0.006 or abs(final_hold - hold) > 0.006:
            raise FlowError(f"the final report's slacks {final_setup} and {final_hold} ns "
                            f"disagree with the corners' {setup:.4f} and {hold:.4f} ns")
        electrical = electrical_violations(finish_report)
        area, cells = design_size(read(logs / "6_report.log"))
    except FlowError as error:
        print(f"error: {error}", flush=True)
        return 1

    # Report the corners and the run's cost
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"corner {corner}: setup slack {corner_setup:.3f} ns, "
              f"hold slack {corner_hold:.3f} ns", flush=True)
    print(f"design: {area:.0f} um2 of cells, {cells} cells without fill", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall time {time.monotonic() - started:.0f} s", flush=True)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.2f}")

    print(f"violations = {drc + antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"area_um2 = {area:.0f}")
    print(f"cells = {cells}")
    print(f"electrical_violations = {electrical}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
