"""Whole-circuit counter check tests."""

import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("top_post", ROOT / "bench" / "top_post.py")
top_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(top_post)

VDD = 1.2
SYS_PERIOD = 1.0 / 12.288e6
SYS_START = 20e-9
EDGE = 100e-12
CYCLES = 600
NAMES = ["time", "v(osc)", "v(sysclk)", "v(valid)"] + [f"v(count{bit})" for bit in range(10, -1, -1)] + ["v(dith)"]
FIRST_NUMBER = 196
DITH_DELAY = 0.4e-9


def clock_rises():
    return SYS_START + SYS_PERIOD * np.arange(CYCLES)


def regular_osc(frequency, phase=3.1e-9):
    """Return the crossings of a square wave with equal halves."""
    return np.arange(phase, CYCLES * SYS_PERIOD, 0.5 / frequency)


def random_osc(seed):
    """Return 0 to 5 crossings in every half-cycle of sysclk, at least 1 ns from its edges."""
    rng = np.random.default_rng(seed)
    crossings = []
    for half in range(2 * CYCLES):
        begin = SYS_START + half * SYS_PERIOD / 2 + 1e-9
        slots = begin + 6.5e-9 * np.arange(5)
        crossings.extend(sorted(rng.choice(slots, size=rng.integers(0, 6), replace=False)))
    return np.array(crossings)


def waveform(crossings, end, vdd, runts=()):
    """Return breakpoints of a 0 to vdd signal that starts low and toggles at each crossing.

    The pulses numbered in runts reach only 0.528 vdd.
    """
    time, level = [0.0], [0.0]
    high = False
    for index, crossing in enumerate(crossings):
        top = 0.528 * vdd if index // 2 in runts else vdd
        time += [crossing - EDGE / 2, crossing + EDGE / 2]
        level += [top * high, top * (not high)]
        high = not high
    time.append(end)
    level.append(vdd * high)
    return np.array(time), np.array(level)


def write_record(path, osc, strobes, values, vdd=VDD, cut_last=False, runts=(), dith_cycles=FIRST_NUMBER,
                 dith_shift=0):
    """Write a wrdata file with valid pulses after the given sysclk edges and counts on them.

    Each strobe's window has a dith pulse of dith_cycles from its opening sample, moved by
    dith_shift cycles.
    """
    rises = clock_rises()
    end = SYS_START + CYCLES * SYS_PERIOD
    clock = np.sort(np.concatenate([rises, rises + SYS_PERIOD / 2]))
    pulses = []
    for edge in strobes:
        pulses += [rises[edge] + 0.3e-9, rises[edge] + SYS_PERIOD + 0.3e-9]
    if cut_last:
        pulses.pop()
        end = pulses[-1] + 10e-9

    # Hold each bit of the count from its strobe to the next one
    bits = []
    for bit in range(10, -1, -1):
        changes, high = [], False
        for edge, value in zip(strobes, values):
            if bool(value >> bit & 1) != high:
                changes.append(rises[edge] + 0.3e-9)
                high = not high
        bits.append(waveform(changes, end, vdd))

    # Raise dith from each window's opening sample
    dith = []
    for edge in strobes:
        opening = edge - 2 - top_post.WINDOW_CYCLES + dith_shift
        if opening >= 0 and dith_cycles > 0:
            dith += [rises[opening] + DITH_DELAY, rises[opening] + DITH_DELAY + dith_cycles * SYS_PERIOD]

    signals = [waveform(osc[osc < end - 1e-9], end, vdd, runts), waveform(clock[clock < end - 1e-9], end, vdd),
               waveform(pulses, end, vdd)] + bits + [waveform([time for time in dith if time < end - 1e-9], end, vdd)]
    time = np.unique(np.concatenate([signal[0] for signal in signals]))
    columns = [time] + [np.interp(time, *signal) for signal in signals]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" ".join(NAMES), comments="")
    return path


def expected_half_periods(osc, first_strobe, last_strobe):
    """Count crossings between the edges that sampled the window's captures, two edges earlier."""
    rises = clock_rises()
    start, stop = rises[first_strobe - 2], rises[last_strobe - 2]
    return int(np.count_nonzero((osc > start) & (osc <= stop)))


def figures(text):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))


def run_post(capsys, *arguments):
    status = top_post.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    print(output.out, output.err)
    return status, figures(output.out)


def test_nominal_window(tmp_path, capsys):
    osc = regular_osc(12.003e6)
    truth = expected_half_periods(osc, 300, 556)
    assert 499 <= truth <= 501
    path = write_record(tmp_path / "record.txt", osc, [300, 556], [truth - 7, truth])

    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status == 0
    assert found == {"count": str(truth), "count_error": "0"}


def test_window_lies_between_the_sampling_edges(tmp_path, capsys):
    osc = random_osc(seed=7)
    truth = expected_half_periods(osc, 300, 556)

    # Make sure that a window off by one edge, or on the falling edges, counts otherwise
    rises = clock_rises()
    for shift in (-1, 1, 2):
        start, stop = rises[298 + shift], rises[554 + shift]
        assert np.count_nonzero((osc > start) & (osc <= stop)) != truth
    start, stop = rises[298] + SYS_PERIOD / 2, rises[554] + SYS_PERIOD / 2
    assert np.count_nonzero((osc > start) & (osc <= stop)) != truth

    path = write_record(tmp_path / "record.txt", osc, [300, 556], [3, truth])
    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status == 0
    assert found == {"count": str(truth), "count_error": "0"}


@pytest.mark.parametrize("offset", [3, -2])
def test_count_error_in_both_directions(tmp_path, capsys, offset):
    osc = random_osc(seed=11)
    truth = expected_half_periods(osc, 280, 536)
    path = write_record(tmp_path / "record.txt", osc, [24, 280, 536], [1, 2, truth + offset])

    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status == 0
    assert found == {"count": str(truth + offset), "count_error": str(abs(offset))}


def test_bits_are_read_most_significant_first(tmp_path, capsys):
    osc = regular_osc(12.0e6)
    truth = expected_half_periods(osc, 300, 556)

    # Place 1027 on the bus, which reads 1537 with the bits reversed
    path = write_record(tmp_path / "record.txt", osc, [300, 556], [0, 1027])
    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status == 0
    assert found == {"count": "1027", "count_error": str(1027 - truth)}


def test_a_pulse_cut_by_the_end_is_left_out(tmp_path, capsys):
    osc = regular_osc(11.7e6)
    truth = expected_half_periods(osc, 40, 296)
    path = write_record(tmp_path / "record.txt", osc, [40, 296, 552], [1, truth, 9], cut_last=True)

    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status == 0
    assert found == {"count": str(truth), "count_error": "0"}


def test_threshold_follows_the_supply(tmp_path, capsys, monkeypatch):
    osc = random_osc(seed=3)
    truth = expected_half_periods(osc, 300, 556)

    # Make runt pulses that cross half of 1.08 V but not 0.6 V
    middle = np.searchsorted(osc, clock_rises()[400]) // 2
    write_record(tmp_path / top_post.DATA_FILE, osc, [300, 556], [5, truth], vdd=1.08,
                 runts=range(middle, middle + 5))

    # Take the file and supply from the environment, as a post script does
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    status, found = run_post(capsys)
    assert status == 0
    assert found == {"count": str(truth), "count_error": "0"}


def garble(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


GARBLES = {
    "empty": lambda lines: [],
    "header only": lambda lines: lines[:1],
    "no header": lambda lines: lines[1:],
    "column missing": lambda lines: [" ".join(line.split()[:-1]) for line in lines],
    "columns swapped": lambda lines: [line.replace("v(osc) v(sysclk)", "v(sysclk) v(osc)") for line in lines],
    "text value": lambda lines: lines[:50] + [lines[50].replace(lines[50].split()[2], "high")] + lines[51:],
    "short row": lambda lines: lines[:50] + [" ".join(lines[50].split()[:7])] + lines[51:],
    "NaN value": lambda lines: lines[:50] + [lines[50].replace(lines[50].split()[1], "nan")] + lines[51:],
    "time goes back": lambda lines: lines[:50] + [lines[52], lines[51], lines[50]] + lines[53:],
    "truncated": lambda lines: lines[: len(lines) // 3],
}


@pytest.mark.parametrize("name", GARBLES)
def test_garbled_file_fails(tmp_path, capsys, name):
    osc = regular_osc(12.0e6)
    path = write_record(tmp_path / "record.txt", osc, [300, 556], [1, 500])
    garble(path, GARBLES[name])

    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status != 0
    assert found == {}


def test_rows_repeated_at_one_time_keep_the_count(tmp_path, capsys):
    # The counter's events can make ngspice write a time more than once
    osc = regular_osc(12.0e6)
    path = write_record(tmp_path / "record.txt", osc, [300, 556], [1, 500])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200] + [lines[200]] * 3 + lines[200:]) + "\n")

    status, found = run_post(capsys, path, "--vdd", VDD)
    truth = expected_half_periods(osc, 300, 556)
    assert status == 0
    assert found == {"count": str(truth), "count_error": "0"}


def test_count_between_the_rails_fails(tmp_path, capsys):
    osc = regular_osc(12.0e6)
    path = write_record(tmp_path / "record.txt", osc, [300, 556], [1, 500])
    data = np.loadtxt(path, skiprows=1)
    data[:, NAMES.index("v(count0)")] = VDD / 2
    np.savetxt(path, data, fmt="%.12e", header=" ".join(NAMES), comments="")

    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status != 0
    assert found == {}


def test_one_counted_window(tmp_path, capsys):
    # Count the window before the only pulse, as after the discarded first window
    osc = random_osc(seed=5)
    truth = expected_half_periods(osc, 300, 556)
    path = write_record(tmp_path / "record.txt", osc, [556], [truth])

    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status == 0
    assert found == {"count": str(truth), "count_error": "0"}


@pytest.mark.parametrize("strobes", [[], [556]], ids=["none", "cut by the end"])
def test_no_complete_pulse_fails(tmp_path, capsys, strobes):
    osc = regular_osc(12.0e6)
    path = write_record(tmp_path / "record.txt", osc, strobes, [500] * len(strobes),
                        cut_last=bool(strobes))

    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status != 0
    assert found == {}


def test_pulse_before_a_whole_window_fails(tmp_path, capsys):
    # Place the only pulse 200 sysclk edges into the record, short of 256 plus latency
    osc = regular_osc(12.0e6)
    path = write_record(tmp_path / "record.txt", osc, [200], [500])

    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status != 0
    assert found == {}


@pytest.mark.parametrize("strobes", [[300, 555], [300, 557]], ids=["short", "long"])
def test_pulses_not_a_window_apart_fail(tmp_path, capsys, strobes):
    osc = regular_osc(12.0e6)
    path = write_record(tmp_path / "record.txt", osc, strobes, [1, 500])

    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status != 0
    assert found == {}


def test_strobe_away_from_sysclk_fails(tmp_path, capsys):
    osc = regular_osc(12.0e6)
    path = write_record(tmp_path / "record.txt", osc, [300, 556], [1, 500])
    data = np.loadtxt(path, skiprows=1)

    # Delay valid by a third of a sysclk period
    data[:, 3] = np.interp(data[:, 0] - SYS_PERIOD / 3, data[:, 0], data[:, 3])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(NAMES), comments="")

    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status != 0
    assert found == {}


def test_missing_file_fails(tmp_path, capsys):
    status, found = run_post(capsys, tmp_path / "absent.txt", "--vdd", VDD)
    assert status != 0
    assert found == {}


def test_missing_supply_fails(tmp_path, capsys, monkeypatch):
    osc = regular_osc(12.0e6)
    path = write_record(tmp_path / "record.txt", osc, [300, 556], [1, 500])
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    status, found = run_post(capsys, path)
    assert status != 0
    assert found == {}

    status, found = run_post(capsys, path, "--vdd", -1.2)
    assert status != 0
    assert found == {}


@pytest.mark.parametrize("scale", [0.25, 1.01])
def test_counted_window_off_the_system_clock_fails(tmp_path, capsys, monkeypatch, scale):
    monkeypatch.setattr(sys.modules[__name__], "SYS_PERIOD", scale / 12.288e6)
    osc = regular_osc(12.003e6)
    truth = expected_half_periods(osc, 300, 556)
    path = write_record(tmp_path / "record.txt", osc, [300, 556], [truth - 7, truth])

    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status == 1
    assert found == {}


def test_dith_pulse_of_255_cycles_passes(tmp_path, capsys):
    osc = regular_osc(12.0e6)
    truth = expected_half_periods(osc, 300, 556)
    path = write_record(tmp_path / "record.txt", osc, [556], [truth], dith_cycles=255)

    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status == 0
    assert found == {"count": str(truth), "count_error": "0"}


@pytest.mark.parametrize("cycles, shift", [(196, 1), (196, -1), (256, 0), (0, 0)],
                         ids=["late", "early", "past the window", "none"])
def test_dith_pulse_off_the_window_fails(tmp_path, capsys, cycles, shift):
    osc = regular_osc(12.0e6)
    truth = expected_half_periods(osc, 300, 556)
    path = write_record(tmp_path / "record.txt", osc, [556], [truth], dith_cycles=cycles,
                        dith_shift=shift)

    status, found = run_post(capsys, path, "--vdd", VDD)
    assert status != 0
    assert found == {}
