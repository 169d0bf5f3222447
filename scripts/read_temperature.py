#!/usr/bin/env python3
"""Temperature read from one short run of the whole sensor."""

import argparse
import importlib.util
import os
import sys
from pathlib import Path

import kit_corner

ROOT = kit_corner.ROOT
sys.path.insert(0, str(ROOT))

from thermo import conversion, trim  # noqa: E402
from thermo.frequency import FrequencyError  # noqa: E402
from thermo.spice import Session, SpiceError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench" / "trim.py")
trim_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_bench)

DEFAULT_FOLDER = ROOT / "build" / "sim"
CORNER = "tt"
TEMPERATURE_C = 27.0


def progress(text):
    print(f"read_temperature: {text}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=DEFAULT_FOLDER, help="run folder")
    arguments = parser.parse_args(argv)

    # Write the header, cells, start-up file and deck
    folder = arguments.out.resolve()
    try:
        corner = kit_corner.corner(CORNER)
        progress(f"writing the deck for {kit_corner.describe(corner)} into {folder}")
        header, netlist = kit_corner.prepare(folder, corner)
        kind, source = trim_bench.check_netlist(netlist, trim_bench.read_configuration())
    except (kit_corner.CornerError, trim_bench.BenchError) as error:
        print(f"read_temperature: FAIL {error}", file=sys.stderr)
        return 1
    progress(f"{trim_bench.CORE} is the {kind} {source}")
    deck = folder / "sensor.sp"
    trim_bench.write_deck(deck, header, netlist, kit_corner.pdk_root())
    os.environ["SPICE_USERINIT_DIR"] = str(folder)

    # Run the sensor at the middle trim code
    session = None
    try:
        progress(f"starting ngspice, log {folder / 'sensor.log'}")
        session = Session(deck, folder / "sensor.log", cwd=folder)
        sensor = trim_bench.Sensor(session, folder)
        sensor.prepare()
        progress(f"simulating thermo_top at {TEMPERATURE_C:g} C, {corner['vdd']:g} V and "
                 f"code {trim.CODE_MIDDLE} for {trim_bench.FIRST_RISE + trim_bench.MEASURED_PERIODS} "
                 "periods of its clock")
        condition = trim_bench.Condition(TEMPERATURE_C, corner["vdd"], trim.CODE_MIDDLE)
        frequency = sensor.frequency("sensor", condition, trim_bench.FIRST_ESTIMATE_HZ)
    except (SpiceError, trim_bench.BenchError, FrequencyError) as error:
        print(f"read_temperature: FAIL {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None:
            progress(f"ngspice used {session.close():.1f} CPU-s")

    # Read the count and the temperature
    count = 2.0 * frequency * trim.NORMAL_WINDOW_S
    try:
        temperature = conversion.count_to_temperature(count, trim.DEFAULT_TARGET_COUNT)
    except conversion.ConversionError as error:
        print(f"read_temperature: FAIL {error}", file=sys.stderr)
        return 1
    print(f"frequency = {frequency / 1e6:.4f} MHz")
    print(f"count = {count:.2f} half-periods in a window of {trim.NORMAL_WINDOW_CYCLES} "
          f"system clock cycles")
    print(f"temperature = {temperature:.2f} C, read untrimmed against a verify count of "
          f"{trim.DEFAULT_TARGET_COUNT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
