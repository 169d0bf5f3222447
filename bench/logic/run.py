#!/usr/bin/env python3
"""Window counter testbench runner."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "thermo_counter.sv"
UNITS = {"s": 1e6, "ms": 1e3, "us": 1.0, "ns": 1e-3, "ps": 1e-6, "fs": 1e-9}
FINISH = re.compile(r"^\S+:\d+: \$finish called at (\d+) \((\d+)(\w+)\)$")
simulated_us = []


class BenchError(RuntimeError):
    """Raised when a tool can't run, a simulation does not finish or its output can't be read."""


@dataclass
class Case:
    name: str
    seed: int
    half_ps: int
    mean_range: tuple
    jitter_ps: int = 0
    duty_ps: int = 0
    alternate_half_ps: int = 0
    switch_edges: int = 0
    phase_ps: int = -1
    windows: int = 10
    saturates: bool = False
    wraps: bool = None


# The mean count range guards the stimulus itself, so that a case can't
# silently run at another rate than the one it is named for. A case whose
# wrap lands in the discarded window or past the run leaves wraps unset.
CASES = [
    Case("slow_250khz", 101, 2_000_000, (9.9, 10.9), jitter_ps=5000, wraps=False),
    Case("low_5mhz", 110, 100_000, (207.5, 209.0), jitter_ps=500),
    Case("nominal_12mhz", 103, 41_667, (499.0, 501.0), jitter_ps=200, wraps=True),
    Case("duty_45_55", 104, 41_667, (499.0, 501.0), jitter_ps=400, duty_ps=4_000, wraps=True),
    Case("duty_30_70", 111, 41_667, (499.0, 501.0), jitter_ps=300, duty_ps=16_667, wraps=True),
    Case("rate_20mhz", 102, 25_000, (831.5, 835.5), jitter_ps=250, wraps=True),
    Case("wander_12_20mhz", 106, 41_667, (520.0, 780.0), jitter_ps=200,
         alternate_half_ps=25_000, switch_edges=300, wraps=True),
    Case("fast_30mhz", 107, 16_667, (1248.0, 1252.0), jitter_ps=100, wraps=True),
    Case("saturate_60mhz", 108, 8_333, (2047.0, 2047.0), jitter_ps=50, saturates=True),
    Case("locked_to_system", 109, 40_690, (511.0, 513.0), phase_ps=80_380),
]

# Lines that the testbenches print
COUNTER_LINES = [
    re.compile(r"^case \w+: half period \d+ ps, jitter \d+ ps, duty offset -?\d+ ps, seed \d+$"),
    re.compile(r"^window \d+: count \d+, edges \d+, tolerance \d+$"),
    re.compile(r"^FAIL \w+.*$"),
    re.compile(r"^result \w+ windows \d+ saturated \d+ wrapped [01] count_sum \d+ "
               r"edge_sum \d+ failures \d+$"),
    FINISH,
]
RESET_LINES = [
    re.compile(r"^[a-z ,]+: count [01xz]{11} valid [01xz], \d+ unknown bits$"),
    re.compile(r"^[a-z ,]+: \d+ cycles, \d+ output bits ever unknown, count (\d+|[xXzZ])$"),
    re.compile(r"^FAIL .*$"),
    re.compile(r"^result unknowns \d+ failures \d+$"),
    FINISH,
]


def run(command, cwd, log, grammar=None):
    """Run one tool, keep its output in a log and return it."""
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} could not run: {error}") from error
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        sys.stdout.write(output[-2000:])
        raise BenchError(f"{' '.join(command[:2])} exited with {done.returncode}, see {log}")

    # Accept no line outside the grammar, and a compiler that prints nothing
    for line in output.splitlines():
        if grammar is None or not any(pattern.match(line) for pattern in grammar):
            raise BenchError(f"{command[0]} printed an unexpected line: {line!r}, see {log}")

    # Note the simulated time
    if grammar is not None:
        finish = [FINISH.match(line) for line in output.splitlines() if FINISH.match(line)]
        if len(finish) != 1:
            raise BenchError(f"{command[0]} did not reach one $finish, see {log}")
        simulated_us.append(int(finish[0][1]) * int(finish[0][2]) * UNITS[finish[0][3]])
    return output


def compile_bench(work, name):
    """Compile the counter with one testbench."""
    print(f"compiling {name}", flush=True)
    output = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(output), str(RTL), str(HERE / f"{name}.sv")],
        work, work / f"{name}.compile.log")
    return output


def run_case(work, image, case):
    """Run one counter case and return its failures."""
    arguments = [f"+case={case.name}", f"+seed={case.seed}", f"+half_ps={case.half_ps}",
                 f"+jitter_ps={case.jitter_ps}", f"+duty_ps={case.duty_ps}",
                 f"+windows={case.windows}"]
    if case.switch_edges:
        arguments += [f"+alternate_half_ps={case.alternate_half_ps}",
                      f"+switch_edges={case.switch_edges}"]
    if case.phase_ps >= 0:
        arguments.append(f"+phase_ps={case.phase_ps}")
    output = run(["vvp", "-n", str(image)] + arguments, work, work / f"{case.name}.log",
                 COUNTER_LINES)
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"  {line}", flush=True)

    # Read the case result
    results = re.findall(rf"^result {re.escape(case.name)} windows (\d+) saturated (\d+) "
                         r"wrapped ([01]) count_sum (\d+) edge_sum (\d+) failures (\d+)$",
                         output, re.M)
    if len(results) != 1:
        raise BenchError(f"case {case.name} printed {len(results)} result lines, not one")
    windows, saturated, wrapped, count_sum, edge_sum, failures = map(int, results[0])

    # Check the stimulus rate, saturation and wrap
    mean = count_sum / windows if windows else float("nan")
    low, high = case.mean_range
    if not low <= mean <= high:
        failures += 1
        print(f"  FAIL {case.name}: mean count {mean:.2f} outside {low} to {high}", flush=True)
    if case.saturates != (saturated == windows > 0):
        failures += 1
        print(f"  FAIL {case.name}: {saturated} of {windows} windows saturated", flush=True)
    if case.wraps is not None and case.wraps != bool(wrapped):
        failures += 1
        print(f"  FAIL {case.name}: the wrapping instance {'did not wrap' if case.wraps else 'wrapped'} "
              "in a checked window", flush=True)
    print(f"case {case.name}: {windows} windows, mean count {mean:.2f}, edges {edge_sum}, "
          f"{'wrapped, ' if wrapped else ''}failures {failures}", flush=True)
    return failures


def run_reset(work, image):
    """Run the reset test and return its unknown output bits and failures."""
    output = run(["vvp", "-n", str(image)], work, work / "reset_tb.log", RESET_LINES)
    for line in output.splitlines():
        if not line.startswith("result") and not FINISH.match(line):
            print(f"  {line}", flush=True)
    results = re.findall(r"^result unknowns (\d+) failures (\d+)$", output, re.M)
    if len(results) != 1:
        raise BenchError(f"the reset test printed {len(results)} result lines, not one")
    unknowns, failures = map(int, results[0])
    print(f"reset test: {unknowns} unknown output bits, failures {failures}", flush=True)
    return unknowns, failures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    print(f"working in {work}", flush=True)

    try:
        # Run the counter cases
        image = compile_bench(work, "counter_tb")
        failures = 0
        for case in CASES:
            failures += run_case(work, image, case)

        # Run the reset test
        image = compile_bench(work, "reset_tb")
        unknowns, reset_failures = run_reset(work, image)
        failures += reset_failures
    except BenchError as error:
        print(f"error: {error}", flush=True)
        return 1

    # Report CPU time against simulated time
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{sum(simulated_us):.0f} us simulated", flush=True)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.2f}")

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
