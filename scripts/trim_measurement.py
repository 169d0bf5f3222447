#!/usr/bin/env python3
"""Trim bench measurement against a ten times longer run."""

import argparse
import importlib.util
import os
import sys
from pathlib import Path

import kit_corner

ROOT = kit_corner.ROOT
sys.path.insert(0, str(ROOT))

from thermo import trim  # noqa: E402
from thermo.frequency import FrequencyError  # noqa: E402
from thermo.spice import Session, SpiceError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench" / "trim.py")
trim_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_bench)

DEFAULT_FOLDER = ROOT / "build" / "trim_measurement"
SUPPLY_V = 1.2
TEMPERATURES_C = (27.0, -20.0, 125.0)
LIMIT_PCT = 0.02

# Lengths of the two runs in periods, the long one ten times the short one
SHORT_RUN = trim_bench.FIRST_RISE + trim_bench.MEASURED_PERIODS + trim_bench.RUN_SLACK_PERIODS
LONG_PERIODS = round(10 * SHORT_RUN - trim_bench.FIRST_RISE - trim_bench.RUN_SLACK_PERIODS)
LONG_RUN = trim_bench.FIRST_RISE + LONG_PERIODS + trim_bench.RUN_SLACK_PERIODS


def progress(text):
    print(f"trim_measurement: {text}", flush=True)


def difference_pct(short_hz, long_hz):
    if not long_hz > 0.0:
        raise ValueError(f"long-run frequency {long_hz!r} is not positive")
    return 100.0 * (short_hz / long_hz - 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1,
                        help="mismatch sample, as signoff numbers them (0 for none)")
    parser.add_argument("--out", type=Path, default=DEFAULT_FOLDER)
    arguments = parser.parse_args(argv)

    # Write the header, cells, start-up file and the trim bench's deck
    folder = arguments.out.resolve()
    seed = arguments.seed or None
    try:
        corner = kit_corner.corner(arguments.corner)
        header, netlist = kit_corner.prepare(folder, corner, seed)
    except kit_corner.CornerError as error:
        print(f"trim_measurement: FAIL {error}", file=sys.stderr)
        return 1
    deck = folder / "trim.sp"
    trim_bench.write_deck(deck, header, netlist, kit_corner.pdk_root())
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    progress(f"{kit_corner.describe(corner)}, sample {arguments.seed}, deck {deck}")
    progress(f"short run {SHORT_RUN:g} periods ({trim_bench.MEASURED_PERIODS} measured), "
             f"long run {LONG_RUN:g} periods ({LONG_PERIODS} measured)")

    # Measure each temperature with the short run, then the long one
    differences = {}
    session = None
    try:
        session = Session(deck, folder / "trim_measurement.log", cwd=folder)
        sensor = trim_bench.Sensor(session, folder)
        sensor.prepare()
        reference_hz = trim_bench.FIRST_ESTIMATE_HZ
        for temperature in TEMPERATURES_C:
            condition = trim_bench.Condition(temperature, SUPPLY_V, trim.CODE_MIDDLE)
            label = f"{temperature:g} C"
            estimate = trim_bench.expected_frequency(reference_hz, temperature)
            short_hz = sensor.frequency(f"{label} short", condition, estimate)
            long_hz = sensor.frequency(f"{label} long", condition, short_hz, LONG_PERIODS)
            differences[label] = difference_pct(short_hz, long_hz)

            # Size the next runs from this one, as PTAT
            reference_hz = short_hz * trim_bench.expected_frequency(1.0, 27.0) \
                / trim_bench.expected_frequency(1.0, temperature)
            print(f"{label}: short {short_hz / 1e6:.6f} MHz, long {long_hz / 1e6:.6f} MHz, "
                  f"difference {differences[label]:+.5f} %", flush=True)
    except (SpiceError, trim_bench.BenchError, FrequencyError, ValueError) as error:
        print(f"trim_measurement: FAIL {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            progress(f"ngspice used {session.close():.1f} CPU-s")

    # Judge the largest difference
    worst = max(differences, key=lambda label: abs(differences[label]))
    print(f"largest difference = {differences[worst]:+.5f} % at {worst}, "
          f"limit {LIMIT_PCT} %")
    if abs(differences[worst]) > LIMIT_PCT:
        print(f"trim_measurement: FAIL the short run is more than {LIMIT_PCT} % "
              "from the long one", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
