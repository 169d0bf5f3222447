#!/usr/bin/env python3
"""Counter check of the whole-circuit bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from thermo.counting import CountingError, count_crossings  # noqa: E402

DATA_FILE = "top_counter.txt"
COUNT_BITS = 11
COLUMNS = ["time", "osc", "sysclk", "valid"] + [f"count{bit}" for bit in reversed(range(COUNT_BITS))] + ["dith"]
WINDOW_CYCLES = 256
SYSTEM_CLOCK_HZ = 12.288e6

# The counted window may differ from 256 periods of 12.288 MHz by this share.
WINDOW_TOLERANCE = 1e-3

# The counter samples its Gray buses this many sysclk edges before the edge
# that loads count and raises valid.
SAMPLE_LATENCY = 2

# A logic level must lie this close to a rail, as a share of vdd.
RAIL_MARGIN = 0.1

# The dither pulse rises this soon after the counted window's opening sample,
# as a share of the sysclk period, and stays high for at most this many cycles.
DITH_DELAY = 0.25
DITH_CYCLES_MAX = 255


class RecordError(ValueError):
    """Raised when the data file can't be read or judged."""


def read_record(path):
    """Return the columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    with path.open(errors="replace") as stream:
        header = stream.readline().split()

        # Check the column names
        names = [name.lower().removeprefix("v(").removesuffix(")") for name in header]
        if names != COLUMNS:
            raise RecordError(f"{path} has the columns {' '.join(header) or 'none'}, "
                              f"not {' '.join(COLUMNS)}")

        # Read the numbers
        lines = [line for line in stream if line.strip()]
        if not lines:
            raise RecordError(f"{path} holds no data")
        try:
            data = np.loadtxt(lines, dtype=float, ndmin=2)
        except ValueError as error:
            raise RecordError(f"{path} holds a line that is not {len(COLUMNS)} numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise RecordError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} numbers")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise RecordError(f"the time in {path} goes back")

    # Keep the last row of each time that ngspice writes more than once
    # The counter's digital events can give several rows at one time, and the last holds the
    # state after them.
    last = np.append(steps > 0, True)
    return dict(zip(COLUMNS, data[last].T))


def edges(time, signal, threshold):
    """Return the interpolated rising and falling crossings of the threshold."""
    above = signal > threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])

    def interpolate(index):
        share = (threshold - signal[index]) / (signal[index + 1] - signal[index])
        return time[index] + share * (time[index + 1] - time[index])

    return interpolate(rising), interpolate(falling)


def strobes(time, valid, threshold):
    """Return the middle of every valid pulse that starts and ends in the record."""
    rises, falls = edges(time, valid, threshold)
    middles = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            middles.append((rise, (rise + later[0]) / 2))
    return middles


def read_count(record, when, vdd):
    """Return the count at one instant, checking that every bit is a clean level."""
    value = 0
    for bit in reversed(range(COUNT_BITS)):
        level = np.interp(when, record["time"], record[f"count{bit}"])
        if RAIL_MARGIN * vdd < level < (1 - RAIL_MARGIN) * vdd:
            raise RecordError(f"count{bit} is {level:.3f} V at {when * 1e6:.4f} us, between the rails")
        value |= int(level > vdd / 2) << bit
    return value


def check_dith(record, threshold, start, stop, period):
    """Check that one dith pulse lies inside the counted window from its opening sample.

    The bench's counted window is the first one after reset, whose number (196) is not
    zero, so a window without a pulse is an error here.
    """
    time = record["time"]
    rises, falls = edges(time, record["dith"], threshold)
    inside = rises[(rises > start - period / 2) & (rises < stop)]
    if inside.size != 1:
        raise RecordError(f"dith rises {inside.size} times in the counted window, not once")
    rise = inside[0]
    later = falls[falls > rise]
    if not later.size:
        raise RecordError(f"dith rises at {rise * 1e6:.4f} us and never falls")
    fall = later[0]
    if not start <= rise <= start + DITH_DELAY * period:
        raise RecordError(f"dith rises {(rise - start) * 1e9:.2f} ns after the counted window's "
                          f"opening sample, not within {DITH_DELAY * period * 1e9:.1f} ns")
    cycles = (fall - rise) / period
    if fall >= stop or cycles > DITH_CYCLES_MAX + DITH_DELAY:
        raise RecordError(f"dith falls {(fall - stop) * 1e9:.2f} ns after the counted window's "
                          f"closing sample, after {cycles:.2f} cycles")
    print(f"dith high for {cycles:.2f} cycles from {(rise - start) * 1e9:.2f} ns after the "
          f"opening sample, {(stop - fall) * 1e9:.1f} ns before the closing one", flush=True)


def judge(record, vdd):
    """Return the count of the last complete window and the oscillator half-periods in it.

    The window is the WINDOW_CYCLES sysclk cycles before the edge that loaded the
    last complete valid pulse, so one counted window after the discarded one suffices.
    """
    if not (np.isfinite(vdd) and vdd > 0):
        raise RecordError(f"vdd must be a positive number, not {vdd}")
    threshold = vdd / 2
    time = record["time"]

    # Find the last strobe
    found = strobes(time, record["valid"], threshold)
    print(f"{len(found)} complete valid pulses", flush=True)
    if not found:
        raise RecordError("the record holds no complete valid pulse")
    last_rise, last_middle = found[-1]

    # Find the sysclk edge that loaded it and the one a window earlier
    clock, _ = edges(time, record["sysclk"], threshold)
    if clock.size < 2:
        raise RecordError("sysclk has fewer than two rising edges")
    load = int(np.searchsorted(clock, last_rise)) - 1
    if load - WINDOW_CYCLES - SAMPLE_LATENCY < 0:
        raise RecordError(f"the record holds {load} sysclk edges before the valid pulse at "
                          f"{last_rise * 1e6:.4f} us, and a window needs {WINDOW_CYCLES + SAMPLE_LATENCY}")
    period = np.median(np.diff(clock[load - WINDOW_CYCLES - SAMPLE_LATENCY:load + 1]))
    if last_rise - clock[load] > period / 4:
        raise RecordError(f"the valid pulse at {last_rise * 1e6:.4f} us follows no sysclk edge closely")
    print(f"window of {WINDOW_CYCLES} sysclk cycles, period {period * 1e9:.3f} ns", flush=True)

    # Check that the counted window runs at the system clock rate
    # The bench may clock the discarded window faster, never the counted one.
    duration = clock[load - SAMPLE_LATENCY] - clock[load - WINDOW_CYCLES - SAMPLE_LATENCY]
    expected = WINDOW_CYCLES / SYSTEM_CLOCK_HZ
    if abs(duration / expected - 1.0) > WINDOW_TOLERANCE:
        raise RecordError(f"the counted window lasts {duration * 1e6:.4f} us, "
                          f"not {expected * 1e6:.4f} us of the 12.288 MHz system clock")

    # Check a pulse before the last one, where the record holds one
    if len(found) > 1:
        earlier = int(np.searchsorted(clock, found[-2][0])) - 1
        if load - earlier != WINDOW_CYCLES:
            raise RecordError(f"the last two valid pulses are {load - earlier} sysclk cycles apart, "
                              f"not {WINDOW_CYCLES}")

    # Count oscillator half-periods between the sampling edges
    start, stop = clock[[load - WINDOW_CYCLES - SAMPLE_LATENCY, load - SAMPLE_LATENCY]]
    try:
        half_periods = count_crossings(time, record["osc"], threshold, start, stop)
    except CountingError as error:
        raise RecordError(str(error)) from None
    count = read_count(record, last_middle, vdd)
    print(f"window {start * 1e6:.4f} to {stop * 1e6:.4f} us: counter {count}, "
          f"oscillator {half_periods} half-periods", flush=True)

    # Check that the dither pulse lies inside the counted window
    check_dith(record, threshold, start, stop, period)
    return count, half_periods


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help=f"wrdata file, by default $SIGNOFF_DIR/{DATA_FILE}")
    parser.add_argument("--vdd", type=float, help="supply in volts, by default $SIGNOFF_VDD")
    options = parser.parse_args(arguments)

    try:
        # Find the file and the supply
        if options.data:
            path = Path(options.data)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / DATA_FILE
        else:
            raise RecordError("give the data file or set SIGNOFF_DIR")
        vdd = options.vdd
        if vdd is None:
            try:
                vdd = float(os.environ["SIGNOFF_VDD"])
            except (KeyError, ValueError):
                raise RecordError("give --vdd or set SIGNOFF_VDD to a number") from None

        print(f"reading {path}", flush=True)
        record = read_record(path)
        print(f"{record['time'].size} samples to {record['time'][-1] * 1e6:.4f} us", flush=True)
        count, half_periods = judge(record, vdd)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"count = {count}")
    print(f"count_error = {abs(count - half_periods)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
