#!/usr/bin/env python3
"""Sensor logic testbench runner."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
COUNTER_RTL = [ROOT / "rtl" / "thermo_counter.sv"]
LOGIC_RTL = [ROOT / "rtl" / name for name in ("thermo_counter.sv", "thermo_test.sv", "thermo_logic.sv")]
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
    dither_en: int = 1
    dither_half_ps: int = 0
    numbers: tuple = None


# The mean count range guards the stimulus itself, so that a case can't
# silently run at another rate than the one it is named for. A case whose
# wrap lands in the discarded window or past the run leaves wraps unset.
# In the dither cases the oscillator runs at dither_half_ps while dith is high,
# four half-periods a system-clock cycle faster, so a pulse one cycle outside its
# window moves the count by four. The dither_step case runs past the first
# numbers 255, 254 and 0 (windows 84, 96 and 236), which numbers guards.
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
    Case("dither_step", 112, 41_667, (1002.5, 1004.5), dither_half_ps=13_670, windows=240,
         numbers=(0, 255), wraps=True),
    Case("dither_off_step", 113, 41_667, (1009.0, 1011.0), dither_en=0, dither_half_ps=13_670,
         windows=20, wraps=True),
]

# An unbroken run of windows with the dither off alternates 127 and 128, so its
# numbers sum to 127.5 a window within a half.
ALTERNATE_MEAN = 127.5


@dataclass
class LogicCase:
    name: str
    seed: int
    stored: int
    loads: int
    test_windows: int
    test_valid: int
    sys_discarded: int
    sys_windows: int
    half_ps: int = 41_667
    jitter_ps: int = 200
    tck_half_ps: int = 40_690
    min_test_count: int = 0
    wraps: bool = False
    dither_en: int = 1
    alternate_windows: int = 0


# Each case guards its stimulus by the loads, windows and discards it must have run,
# so that a case can't silently check less than it is named for. A discarded system
# window is one per load, since every load lands in exactly one window. The numbers
# alternate in test mode, and alternate_windows is the least number of valid system
# windows that a case must see with them alternating.
LOGIC_CASES = [
    LogicCase("reload", 201, 77, loads=1, test_windows=5, test_valid=2, sys_discarded=1,
              sys_windows=160, alternate_windows=100),
    LogicCase("hold_read", 202, 140, loads=1, test_windows=4, test_valid=2, sys_discarded=1,
              sys_windows=120, alternate_windows=100),
    LogicCase("slow_tester", 203, 170, loads=0, test_windows=2, test_valid=1, sys_discarded=0,
              sys_windows=780, half_ps=25_000, jitter_ps=100, tck_half_ps=500_000,
              min_test_count=1 << 16, wraps=True, alternate_windows=700),
    LogicCase("tck_stopped", 204, 33, loads=0, test_windows=0, test_valid=0, sys_discarded=0,
              sys_windows=6),
    LogicCase("mid_window_load", 205, 100, loads=6, test_windows=8, test_valid=1,
              sys_discarded=6, sys_windows=250, alternate_windows=200),
    LogicCase("dither_switch", 206, 120, loads=0, test_windows=2, test_valid=1,
              sys_discarded=0, sys_windows=80, alternate_windows=60),
    LogicCase("dither_off", 207, 150, loads=1, test_windows=4, test_valid=2, sys_discarded=1,
              sys_windows=120, dither_en=0, alternate_windows=120),
]


# Lines that the testbenches print
COUNTER_LINES = [
    re.compile(r"^case \w+: half period \d+ ps, jitter \d+ ps, duty offset -?\d+ ps, seed \d+$"),
    re.compile(r"^dither enable [01], half period \d+ ps while dith is high$"),
    re.compile(r"^window \d+: count \d+, edges \d+, tolerance \d+, number \d+, dith cycles \d+$"),
    re.compile(r"^FAIL \w+.*$"),
    re.compile(r"^result \w+ windows \d+ saturated \d+ wrapped [01] count_sum \d+ "
               r"edge_sum \d+ number_sum \d+ dith_sum \d+ numbers \d+ to \d+ failures \d+$"),
    FINISH,
]
LOGIC_LINES = [
    re.compile(r"^case \w+: half period \d+ ps, jitter \d+ ps, stored code \d+, "
               r"tck half period \d+ ps, seed \d+$"),
    re.compile(r"^stored code \d+ loaded \d+ cycles after reset release$"),
    re.compile(r"^load \d+: code \d+ landed [\d.]+ ns after the boundary, "
               r"at offset -?\d+ of a system window$"),
    re.compile(r"^test window \d+: flag [01xz], count (\d+|[xXzZ]), edges \d+, "
               r"code (\d+|[xXzZ]), expected flag [01]$"),
    re.compile(r"^FAIL \w+.*$"),
    re.compile(r"^result \w+ sys_windows \d+ sys_discarded \d+ test_windows \d+ test_valid \d+ "
               r"loads \d+ wrapped [01] max_test_count \d+ failures \d+$"),
    re.compile(r"^numbers \w+ checked \d+ number_sum \d+ dith_sum \d+ alternate_windows \d+ "
               r"alternate_sum \d+ alternate_runs \d+$"),
    FINISH,
]
RESET_LINES = [
    re.compile(r"^[a-z ,]+: count [01xz]{11} valid [01xz] dither [01xz]{8} dith [01xz] tdo [01xz] "
               r"trim [01xz]{8}, \d+ unknown bits$"),
    re.compile(r"^[a-z ,]+: \d+ cycles, \d+ output bits ever unknown, count (\d+|[xXzZ]), "
               r"trim (\d+|[xXzZ])$"),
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


def compile_bench(work, name, sources):
    """Compile the logic with one testbench."""
    print(f"compiling {name}", flush=True)
    output = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(output)]
        + [str(source) for source in sources] + [str(HERE / f"{name}.sv")],
        work, work / f"{name}.compile.log")
    return output


def run_case(work, image, case):
    """Run one counter case and return its failures."""
    arguments = [f"+case={case.name}", f"+seed={case.seed}", f"+half_ps={case.half_ps}",
                 f"+jitter_ps={case.jitter_ps}", f"+duty_ps={case.duty_ps}",
                 f"+windows={case.windows}", f"+dither_en={case.dither_en}",
                 f"+dither_half_ps={case.dither_half_ps}"]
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
                         r"wrapped ([01]) count_sum (\d+) edge_sum (\d+) number_sum (\d+) "
                         r"dith_sum (\d+) numbers (\d+) to (\d+) failures (\d+)$",
                         output, re.M)
    if len(results) != 1:
        raise BenchError(f"case {case.name} printed {len(results)} result lines, not one")
    (windows, saturated, wrapped, count_sum, edge_sum, number_sum, dith_sum, lowest, highest,
     failures) = map(int, results[0])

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

    # Check the numbers and the pulses that carried them
    failures += check_numbers(case.name, windows, number_sum, dith_sum)
    if not case.dither_en:
        failures += check_alternation(case.name, windows, number_sum, 1)
    if case.numbers and (lowest > case.numbers[0] or highest < case.numbers[1]):
        failures += 1
        print(f"  FAIL {case.name}: numbers {lowest} to {highest}, the run must reach "
              f"{case.numbers[0]} and {case.numbers[1]}", flush=True)
    print(f"case {case.name}: {windows} windows, mean count {mean:.2f}, edges {edge_sum}, "
          f"mean number {number_sum / windows if windows else float('nan'):.3f}, "
          f"{'wrapped, ' if wrapped else ''}failures {failures}", flush=True)
    return failures


def check_numbers(name, windows, number_sum, dith_sum):
    """Check that dith was high for as many cycles as the windows' numbers sum to."""
    if dith_sum == number_sum:
        return 0
    print(f"  FAIL {name}: dith high for {dith_sum} cycles in {windows} windows, numbers sum "
          f"to {number_sum}", flush=True)
    return 1


def check_alternation(name, windows, number_sum, runs):
    """Check the mean number of windows that alternate 127 and 128.

    Each unbroken run of alternating windows sums to 127.5 a window within a half.
    """
    if windows == 0:
        return 0
    if abs(number_sum - ALTERNATE_MEAN * windows) > 0.5 * runs:
        print(f"  FAIL {name}: mean number {number_sum / windows:.3f} over {windows} alternating "
              f"windows in {runs} runs, {ALTERNATE_MEAN} expected", flush=True)
        return 1
    print(f"{name}: mean number {number_sum / windows:.4f} over {windows} alternating windows "
          f"in {runs} runs", flush=True)
    return 0


def run_logic_case(work, image, case):
    """Run one sensor logic case and return its failures."""
    print(f"running {case.name}", flush=True)
    arguments = [f"+case={case.name}", f"+seed={case.seed}", f"+half_ps={case.half_ps}",
                 f"+jitter_ps={case.jitter_ps}", f"+stored={case.stored}",
                 f"+tck_half_ps={case.tck_half_ps}", f"+dither_en={case.dither_en}"]
    output = run(["vvp", "-n", str(image)] + arguments, work, work / f"{case.name}.log",
                 LOGIC_LINES)
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"  {line}", flush=True)

    # Read the case result
    results = re.findall(rf"^result {re.escape(case.name)} sys_windows (\d+) sys_discarded (\d+) "
                         r"test_windows (\d+) test_valid (\d+) loads (\d+) wrapped ([01]) "
                         r"max_test_count (\d+) failures (\d+)$", output, re.M)
    if len(results) != 1:
        raise BenchError(f"case {case.name} printed {len(results)} result lines, not one")
    (sys_windows, sys_discarded, test_windows, test_valid, loads, wrapped, max_test_count,
     failures) = map(int, results[0])
    numbers = re.findall(rf"^numbers {re.escape(case.name)} checked (\d+) number_sum (\d+) "
                         r"dith_sum (\d+) alternate_windows (\d+) alternate_sum (\d+) "
                         r"alternate_runs (\d+)$", output, re.M)
    if len(numbers) != 1:
        raise BenchError(f"case {case.name} printed {len(numbers)} number lines, not one")
    checked, number_sum, dith_sum, alternate_windows, alternate_sum, alternate_runs = map(
        int, numbers[0])

    # Check that the stimulus ran as named
    expected = {"loads": (loads, case.loads), "tester windows": (test_windows, case.test_windows),
                "valid tester windows": (test_valid, case.test_valid),
                "discarded system windows": (sys_discarded, case.sys_discarded)}
    for what, (seen, wanted) in expected.items():
        if seen != wanted:
            failures += 1
            print(f"  FAIL {case.name}: {seen} {what}, {wanted} expected", flush=True)
    if sys_windows < case.sys_windows:
        failures += 1
        print(f"  FAIL {case.name}: {sys_windows} system windows checked, at least "
              f"{case.sys_windows} expected", flush=True)
    if max_test_count < case.min_test_count:
        failures += 1
        print(f"  FAIL {case.name}: largest tester count {max_test_count}, at least "
              f"{case.min_test_count} expected", flush=True)
    if case.wraps != bool(wrapped):
        failures += 1
        print(f"  FAIL {case.name}: the rising-edge counter "
              f"{'did not wrap' if case.wraps else 'wrapped'} in a valid tester window", flush=True)

    # Check the numbers and the mean of the alternating windows
    if checked != sys_windows - sys_discarded:
        failures += 1
        print(f"  FAIL {case.name}: {checked} numbers checked in {sys_windows - sys_discarded} "
              "valid system windows", flush=True)
    failures += check_numbers(case.name, checked, number_sum, dith_sum)
    if alternate_windows < case.alternate_windows:
        failures += 1
        print(f"  FAIL {case.name}: {alternate_windows} valid system windows with alternating "
              f"numbers, at least {case.alternate_windows} expected", flush=True)
    failures += check_alternation(case.name, alternate_windows, alternate_sum, alternate_runs)
    print(f"case {case.name}: {sys_windows} system windows ({sys_discarded} discarded), "
          f"{test_windows} tester windows ({test_valid} valid), {loads} loads, largest tester "
          f"count {max_test_count}, {alternate_windows} alternating windows, "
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
        image = compile_bench(work, "counter_tb", COUNTER_RTL)
        failures = 0
        for case in CASES:
            failures += run_case(work, image, case)

        # Run the sensor logic cases
        image = compile_bench(work, "logic_tb", LOGIC_RTL)
        for case in LOGIC_CASES:
            failures += run_logic_case(work, image, case)

        # Run the reset test
        image = compile_bench(work, "reset_tb", LOGIC_RTL)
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
