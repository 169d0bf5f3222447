"""Tone recovery tests."""

import math

import numpy as np
import pytest

from thermo import tone
from thermo.tone import (AMPLITUDE_LIMIT_PERCENT, PHASE_LIMIT_DEG, RECORD_WINDOWS,
                         SAMPLE_RATE_HZ, WINDOW_S, ToneError, cancellation_db,
                         demodulate, edge_phases, hd3_db, recover_tone, repeat_windows,
                         residual_hd3_db, tone_phasor, tone_sweep, window_counts,
                         window_mean_tone, window_response)

COUNTS_PER_KELVIN = 1.5
JITTER = 0.05
SEED = 1
TONE_PEAK_C = math.sqrt(2.0) * 0.32


def stamps(windows=RECORD_WINDOWS):
    """Return the end of each window, where its count is stamped."""
    return (np.arange(windows) + 1.0) * WINDOW_S


def test_record():
    print(f"fs {SAMPLE_RATE_HZ:.3f} Hz, Tw {WINDOW_S * 1e6:.4f} us, "
          f"{RECORD_WINDOWS} windows")
    assert SAMPLE_RATE_HZ == pytest.approx(48000.0, rel=1e-12)
    assert RECORD_WINDOWS * WINDOW_S == pytest.approx(0.2, rel=1e-12)
    assert tone.TONES_HZ == (400.0, 12000.0)


@pytest.mark.parametrize("tone_hz", [400.0, 1234.5, 12000.0, 20000.0])
def test_pure_sinusoid_demodulates(tone_hz):
    # Sample 0.7 cos(2 pi f t + 30 deg) at instants
    time = stamps()
    samples = 0.25 + 0.7 * np.cos(2 * np.pi * tone_hz * time + math.radians(30.0))
    result = demodulate(samples, SAMPLE_RATE_HZ, tone_hz, None)
    print(f"{tone_hz} Hz: amplitude {result.amplitude:.9f}, "
          f"phase {math.degrees(result.phase_rad):.6f} deg, offset {result.offset:.9f}")
    assert result.amplitude == pytest.approx(0.7, rel=1e-9)
    assert math.degrees(result.phase_rad) == pytest.approx(30.0, abs=1e-6)
    assert result.offset == pytest.approx(0.25, abs=1e-9)

    # Give the same times explicitly
    same = demodulate(samples, SAMPLE_RATE_HZ, tone_hz, None, times_s=time)
    assert same == result


def test_phasor_of_a_sine():
    # Read sin as cos delayed by 90 deg
    time = np.arange(4800) / SAMPLE_RATE_HZ
    phasor, mean = tone_phasor(2.0 * np.sin(2 * np.pi * 400.0 * time),
                               SAMPLE_RATE_HZ, 400.0, times_s=time)
    print(f"phasor {phasor:.9f}, mean {mean:.2e}")
    assert phasor == pytest.approx(-2.0j, abs=1e-9)
    assert mean == pytest.approx(0.0, abs=1e-12)


def test_window_response_at_12_khz():
    response = window_response(12000.0, WINDOW_S)
    print(f"12 kHz: gain {abs(response):.4f}, phase {math.degrees(np.angle(response)):.3f} deg")
    assert abs(response) == pytest.approx(0.9003, abs=1e-4)
    assert math.degrees(np.angle(response)) == pytest.approx(-45.0, abs=1e-9)

    # Check 400 Hz, where the delay is 1.5 deg
    slow = window_response(400.0, WINDOW_S)
    print(f"400 Hz: gain {abs(slow):.6f}, phase {math.degrees(np.angle(slow)):.4f} deg")
    assert abs(slow) == pytest.approx(0.999886, abs=1e-6)
    assert math.degrees(np.angle(slow)) == pytest.approx(-1.5, abs=1e-9)


@pytest.mark.parametrize("tone_hz", [400.0, 12000.0, 23000.0])
def test_window_response_matches_a_numeric_average(tone_hz):
    # Average exp(j 2 pi f t) over the window that ends at t = 0
    steps = 100000
    time = (np.arange(steps) + 0.5 - steps) / steps * WINDOW_S
    average = np.mean(np.exp(2j * np.pi * tone_hz * time))
    print(f"{tone_hz} Hz: numeric {average:.6f}, "
          f"formula {window_response(tone_hz, WINDOW_S):.6f}")
    assert window_response(tone_hz, WINDOW_S) == pytest.approx(average, abs=1e-8)


def test_window_mean_tone_is_the_window_average():
    # Average 2000 midpoint samples in each window
    steps = 2000
    fine = (np.arange(64 * steps) + 0.5) / steps * WINDOW_S
    samples = 0.5 * np.cos(2 * np.pi * 12000.0 * fine + 0.3)
    numeric = samples.reshape(64, steps).mean(axis=1)
    exact = window_mean_tone(0.5, 12000.0, 0.3, 64)
    print(f"largest difference {np.max(np.abs(numeric - exact)):.2e}")
    assert exact == pytest.approx(numeric, abs=1e-7)


def test_counts_sum_to_the_phase_advance():
    # Count 500.37 half periods a window from a phase of 0.305
    windows = 9601
    counts = window_counts(500.37, np.zeros(windows), start_phase=0.305)
    expected = (61 + 100074 * np.arange(windows + 1)) // 200
    print(f"{windows} windows: {counts.sum()} counts, expected {expected[-1]}, "
          f"values {sorted(set(counts.tolist()))}")
    assert counts.dtype.kind == "i"
    assert set(counts.tolist()) == {500, 501}
    assert np.array_equal(np.cumsum(counts), expected[1:])
    assert counts[:100].sum() == 50037


def test_jitter_is_a_seeded_random_walk():
    # Draw the same walk from the same seed
    deviation = np.zeros(20000)
    plain = edge_phases(500.37, deviation, 0.5)
    first = edge_phases(500.37, deviation, 0.5, JITTER, SEED)
    assert np.array_equal(first, edge_phases(500.37, deviation, 0.5, JITTER, SEED))
    assert not np.array_equal(first, edge_phases(500.37, deviation, 0.5, JITTER, SEED + 1))

    # Check the size of each step and the spread of the walk
    steps = np.diff(first - plain)
    print(f"step rms {np.std(steps):.5f}, mean {np.mean(steps):+.5f}, "
          f"end of walk {first[-1] - plain[-1]:+.3f} half periods")
    assert first[0] == plain[0]
    assert np.std(steps) == pytest.approx(JITTER, rel=0.03)
    assert abs(np.mean(steps)) < 4 * JITTER / math.sqrt(steps.size)

    # Carry the phase, so the counts still sum to the edges
    counts = window_counts(500.37, deviation, 0.5, JITTER, SEED)
    assert counts.sum() == math.floor(first[-1]) - math.floor(first[0])


def test_fine_deviation_matches_the_window_means():
    # Feed the same tone as 500 midpoint samples a window
    steps, windows = 500, 480
    fine = (np.arange(windows * steps) + 0.5) / steps * WINDOW_S
    deviation = 0.003 * np.cos(2 * np.pi * 400.0 * fine + 1.0)
    sampled = edge_phases(500.37, deviation.reshape(windows, steps), 0.25)
    exact = edge_phases(500.37, window_mean_tone(0.003, 400.0, 1.0, windows), 0.25)
    print(f"largest phase difference {np.max(np.abs(sampled - exact)):.2e} half periods")
    assert sampled == pytest.approx(exact, abs=1e-7)


def test_tone_moves_the_counts():
    # Swing 0.68 counts peak at 400 Hz
    counts = window_counts(500.0, window_mean_tone(0.68 / 500.0, 400.0, 0.0, 120),
                           start_phase=0.5)
    print(f"counts {counts.min()} to {counts.max()}, sum {counts.sum()}")
    assert counts.min() == 499 and counts.max() == 501
    assert abs(counts.sum() - 120 * 500) <= 1


def windowed(tone_hz, phase_deg, amplitude=0.5, windows=RECORD_WINDOWS):
    return window_mean_tone(amplitude, tone_hz, math.radians(phase_deg), windows)


@pytest.mark.parametrize("phase_deg", [30.0, -30.0, 150.0])
@pytest.mark.parametrize("tone_hz", [400.0, 12000.0])
def test_sign_of_the_phase(tone_hz, phase_deg):
    result = demodulate(windowed(tone_hz, phase_deg), SAMPLE_RATE_HZ, tone_hz, WINDOW_S)
    print(f"{tone_hz} Hz at {phase_deg:+} deg: {math.degrees(result.phase_rad):+.6f} deg, "
          f"amplitude {result.amplitude:.9f}")
    assert math.degrees(result.phase_rad) == pytest.approx(phase_deg, abs=1e-6)
    assert result.amplitude == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("tone_hz", [400.0, 12000.0])
def test_sign_through_the_counter(tone_hz):
    result = recover_tone(500.37, COUNTS_PER_KELVIN, tone_hz, tone_phase_deg=30.0,
                          jitter_rms=JITTER, seed=SEED)
    print(f"{tone_hz} Hz injected at +30 deg: {result.phase_deg:+.3f} deg, "
          f"{result.amplitude_error_percent:+.3f} %")
    assert result.phase_deg == pytest.approx(30.0, abs=PHASE_LIMIT_DEG)
    assert abs(result.amplitude_error_percent) <= AMPLITUDE_LIMIT_PERCENT


@pytest.mark.parametrize("tone_hz", [400.0, 12000.0])
def test_delay_of_half_a_window(tone_hz):
    # Demodulate without the window and with it
    samples = windowed(tone_hz, 30.0)
    raw = demodulate(samples, SAMPLE_RATE_HZ, tone_hz, None)
    corrected = demodulate(samples, SAMPLE_RATE_HZ, tone_hz, WINDOW_S)
    shift = math.degrees(corrected.phase_rad - raw.phase_rad)
    half_window = math.degrees(math.pi * tone_hz * WINDOW_S)
    print(f"{tone_hz} Hz: raw {math.degrees(raw.phase_rad):+.4f} deg, corrected "
          f"{math.degrees(corrected.phase_rad):+.4f} deg, advance {shift:.4f} deg "
          f"against pi f Tw = {half_window:.4f} deg")
    assert shift == pytest.approx(half_window, abs=1e-6)
    assert corrected.amplitude / raw.amplitude == pytest.approx(
        1.0 / np.sinc(tone_hz * WINDOW_S), rel=1e-9)


def test_stamp_at_the_start_moves_the_phase():
    # Stamp each window at its start, one window earlier
    samples = windowed(12000.0, 30.0)
    early = demodulate(samples, SAMPLE_RATE_HZ, 12000.0, WINDOW_S,
                       times_s=stamps() - WINDOW_S)
    print(f"stamped at the start: {math.degrees(early.phase_rad):+.4f} deg")
    assert math.degrees(early.phase_rad) == pytest.approx(30.0 + 90.0, abs=1e-6)


LOCK_UP = ("12 kHz is fs/4, so at an exact-integer count the counts repeat every "
           "4 windows and the quantizer locks (design review, finding R8); a known limit")

RECOVERY_CASES = [
    (500.0, 400.0, 0.0),
    pytest.param(500.0, 12000.0, 0.0, marks=pytest.mark.xfail(strict=True, reason=LOCK_UP)),
    (500.0, 400.0, JITTER),
    (500.0, 12000.0, JITTER),
    (500.37, 400.0, 0.0),
    (500.37, 12000.0, 0.0),
    (500.37, 400.0, JITTER),
    (500.37, 12000.0, JITTER),
]


@pytest.mark.parametrize("mean_count, tone_hz, jitter_rms", RECOVERY_CASES)
def test_tone_recovered(mean_count, tone_hz, jitter_rms):
    result = recover_tone(mean_count, COUNTS_PER_KELVIN, tone_hz,
                          jitter_rms=jitter_rms, seed=SEED if jitter_rms else None)
    print(f"{mean_count} counts, {tone_hz} Hz, jitter {jitter_rms}: "
          f"{result.amplitude_error_percent:+.3f} %, {result.phase_error_deg:+.3f} deg, "
          f"counts {result.count_min} to {result.count_max}, "
          f"repeat every {result.repeat_windows} windows")
    assert result.injected_amplitude_c == pytest.approx(TONE_PEAK_C)
    assert abs(result.amplitude_error_percent) <= AMPLITUDE_LIMIT_PERCENT
    assert abs(result.phase_error_deg) <= PHASE_LIMIT_DEG

    # Catch the 1.5 deg of half a window at 400 Hz
    if tone_hz == 400.0:
        assert abs(result.phase_error_deg) <= 0.5


def test_exact_integer_lock_up_repeats_every_4_windows():
    result = recover_tone(500.0, COUNTS_PER_KELVIN, 12000.0)
    print(f"500.000 counts at 12 kHz: repeat every {result.repeat_windows} windows, "
          f"{result.amplitude_error_percent:+.2f} %")
    assert result.repeat_windows == 4
    assert repeat_windows([1, 2, 3, 1, 2, 3, 1]) == 3
    assert repeat_windows([1, 2, 3, 4]) == 0


def test_sweep_with_jitter():
    sweep = tone_sweep(COUNTS_PER_KELVIN, jitter_rms=JITTER, seed=SEED)
    print(f"{len(sweep.cases)} cases: worst {sweep.worst_amplitude_percent:.3f} % and "
          f"{sweep.worst_phase_deg:.3f} deg, exact integer "
          f"{sweep.exact_integer_worst_amplitude_percent:.3f} % and "
          f"{sweep.exact_integer_worst_phase_deg:.3f} deg")
    assert len(sweep.cases) == 2 * 10 * 4
    assert len(sweep.exact_integer_cases) == 2 * 4
    assert all(case.mean_count == 500.0 for case in sweep.exact_integer_cases)
    assert sweep.worst_amplitude_percent <= AMPLITUDE_LIMIT_PERCENT
    assert sweep.worst_phase_deg <= PHASE_LIMIT_DEG
    assert sweep.misses == ()


def test_sweep_without_jitter_keeps_exact_integers_apart():
    sweep = tone_sweep(COUNTS_PER_KELVIN)
    locked = [case for case in sweep.exact_integer_cases if case.tone_hz == 12000.0]
    for case in locked:
        print(f"start {case.start_phase}: {case.amplitude_error_percent:+.2f} %, "
              f"repeat every {case.repeat_windows} windows")
    assert all(case.repeat_windows == 4 for case in locked)
    assert not any(case.within_limits for case in locked)


@pytest.mark.xfail(strict=True, reason=(
    "without jitter every tenth offset locks as well at 12 kHz: the counts repeat "
    "every 4 windows at 0.5 and every 20 at the other tenths, for +15.7 % or -7.4 %"))
def test_sweep_without_jitter_meets_the_limits():
    sweep = tone_sweep(COUNTS_PER_KELVIN)
    for case in sweep.misses:
        print(f"miss: {case.mean_count} counts, {case.tone_hz} Hz, start "
              f"{case.start_phase}: {case.amplitude_error_percent:+.2f} %, "
              f"{case.phase_error_deg:+.2f} deg, repeat {case.repeat_windows}")
    assert sweep.worst_amplitude_percent <= AMPLITUDE_LIMIT_PERCENT
    assert sweep.worst_phase_deg <= PHASE_LIMIT_DEG


def test_hd3_of_the_tone():
    print(f"HD3 {hd3_db(0.32):.3f} dB")
    assert hd3_db(0.32) == pytest.approx(20 * math.log10(1250e-6 * 0.32))
    assert hd3_db(0.32) == pytest.approx(-67.959, abs=1e-3)
    assert hd3_db(0.64) - hd3_db(0.32) == pytest.approx(6.0206, abs=1e-4)
    assert hd3_db(0.32, tc_per_c=2500e-6) == pytest.approx(-61.938, abs=1e-3)


def test_cancellation():
    # Check the amplitude alone, the phase alone and no tone
    print(f"10 %: {cancellation_db(10.0, 0.0):.3f} dB, 1 deg: "
          f"{cancellation_db(0.0, 1.0):.3f} dB, -100 %: {cancellation_db(-100.0, 0.0):.3f} dB")
    assert cancellation_db(10.0, 0.0) == pytest.approx(20.0, abs=1e-9)
    assert cancellation_db(-10.0, 0.0) == pytest.approx(20.0, abs=1e-9)
    assert cancellation_db(0.0, 1.0) == pytest.approx(
        -20 * math.log10(2 * math.sin(math.radians(0.5))), abs=1e-9)
    assert cancellation_db(0.0, 1.0) == pytest.approx(35.17, abs=0.01)
    assert cancellation_db(0.0, -1.0) == cancellation_db(0.0, 1.0)
    assert cancellation_db(-100.0, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert cancellation_db(0.0, 0.0) == math.inf

    # Lower HD3 by the cancellation
    assert residual_hd3_db(0.32, 5.0, 3.0) == pytest.approx(
        hd3_db(0.32) - cancellation_db(5.0, 3.0))
    print(f"at the limits: {residual_hd3_db(0.32, 5.0, 3.0):.2f} dB")


BAD_RECORD = [0.0, 1.0, 0.0, -1.0] * 120


@pytest.mark.parametrize("call, message", [
    (lambda: demodulate([], SAMPLE_RATE_HZ, 400.0, WINDOW_S), "empty"),
    (lambda: demodulate([0.0, np.nan] * 60, SAMPLE_RATE_HZ, 400.0, WINDOW_S), "NaN"),
    (lambda: demodulate([0.0, np.inf] * 60, SAMPLE_RATE_HZ, 400.0, WINDOW_S), "NaN"),
    (lambda: demodulate([[0.0, 1.0]] * 60, SAMPLE_RATE_HZ, 400.0, WINDOW_S), "dimensions"),
    (lambda: demodulate(["a"] * 120, SAMPLE_RATE_HZ, 400.0, WINDOW_S), "numbers"),
    (lambda: demodulate(BAD_RECORD, 0.0, 400.0, WINDOW_S), "sample_rate_hz"),
    (lambda: demodulate(BAD_RECORD, -48e3, 400.0, WINDOW_S), "sample_rate_hz"),
    (lambda: demodulate(BAD_RECORD, np.nan, 400.0, WINDOW_S), "sample_rate_hz"),
    (lambda: demodulate(BAD_RECORD, SAMPLE_RATE_HZ, 24000.0, WINDOW_S), "half the sample"),
    (lambda: demodulate(BAD_RECORD, SAMPLE_RATE_HZ, 30000.0, WINDOW_S), "half the sample"),
    (lambda: demodulate(BAD_RECORD, SAMPLE_RATE_HZ, 0.0, WINDOW_S), "tone_hz"),
    (lambda: demodulate(BAD_RECORD, SAMPLE_RATE_HZ, np.nan, WINDOW_S), "tone_hz"),
    (lambda: demodulate(BAD_RECORD, SAMPLE_RATE_HZ, 400.0, 0.0), "window_s"),
    (lambda: demodulate(BAD_RECORD, SAMPLE_RATE_HZ, 400.0, -WINDOW_S), "window_s"),
    (lambda: demodulate(BAD_RECORD, SAMPLE_RATE_HZ, 400.0, "1e-5"), "window_s"),
    (lambda: demodulate(BAD_RECORD[:12], SAMPLE_RATE_HZ, 400.0, WINDOW_S), "one tone period"),
    (lambda: demodulate(BAD_RECORD, SAMPLE_RATE_HZ, 400.0, WINDOW_S,
                        times_s=stamps(479)), "times_s has"),
    (lambda: demodulate(BAD_RECORD, SAMPLE_RATE_HZ, 400.0, WINDOW_S,
                        times_s=stamps(480)[::-1]), "increase strictly"),
    (lambda: demodulate(BAD_RECORD, SAMPLE_RATE_HZ, 400.0, WINDOW_S,
                        times_s=np.r_[stamps(240), stamps(240)]), "increase strictly"),
    (lambda: demodulate(BAD_RECORD, SAMPLE_RATE_HZ, 400.0, WINDOW_S,
                        times_s=stamps(480) ** 1.01), "not uniform"),
    (lambda: demodulate(BAD_RECORD, SAMPLE_RATE_HZ, 400.0, WINDOW_S,
                        times_s=2.0 * stamps(480)), "not uniform"),
    (lambda: demodulate(BAD_RECORD, SAMPLE_RATE_HZ, 400.0, WINDOW_S,
                        times_s=np.r_[stamps(479), np.nan]), "NaN"),
    (lambda: window_response(24000.0, WINDOW_S), "half the sample"),
    (lambda: window_response(-400.0, WINDOW_S), "frequency_hz"),
    (lambda: window_response(400.0, 0.0), "window_s"),
    (lambda: window_response(400.0, np.inf), "window_s"),
    (lambda: window_counts(500.37, []), "empty"),
    (lambda: window_counts(500.37, [0.0, np.nan]), "NaN"),
    (lambda: window_counts(500.37, [0.0, -np.inf]), "NaN"),
    (lambda: window_counts(500.37, [0.0, -1.0]), "stops"),
    (lambda: window_counts(500.37, np.zeros((2, 2, 2))), "dimensions"),
    (lambda: window_counts(0.0, [0.0]), "mean_count"),
    (lambda: window_counts(np.nan, [0.0]), "mean_count"),
    (lambda: window_counts(500.37, [0.0], start_phase=1.0), "start_phase"),
    (lambda: window_counts(500.37, [0.0], start_phase=-0.1), "start_phase"),
    (lambda: window_counts(500.37, [0.0], jitter_rms=-0.05, seed=1), "jitter_rms"),
    (lambda: window_counts(500.37, [0.0], jitter_rms=np.nan, seed=1), "jitter_rms"),
    (lambda: window_counts(500.37, [0.0], jitter_rms=0.05), "seed"),
    (lambda: window_counts(500.37, [0.0], jitter_rms=0.05, seed=1.5), "seed"),
    (lambda: window_mean_tone(0.5, 400.0, 0.0, 0), "windows"),
    (lambda: window_mean_tone(0.5, 24000.0, 0.0, 10), "half the sample"),
    (lambda: recover_tone(500.37, 0.0, 400.0), "counts_per_kelvin"),
    (lambda: recover_tone(500.37, np.nan, 400.0), "counts_per_kelvin"),
    (lambda: recover_tone(-500.0, 1.5, 400.0), "mean_count"),
    (lambda: recover_tone(500.37, 1.5, 24000.0), "half the sample"),
    (lambda: recover_tone(500.37, 1.5, 400.0, tone_rms_c=0.0), "tone_rms_c"),
    (lambda: recover_tone(500.37, 1.5, 400.0, windows=0), "windows"),
    (lambda: recover_tone(500.37, 1.5, 400.0, windows=100), "one tone period"),
    (lambda: recover_tone(500.37, 1.5, 400.0, window_s=0.0), "window_s"),
    (lambda: tone_sweep(1.5, offsets=[]), "empty"),
    (lambda: tone_sweep(1.5, offsets=[1.0]), "offsets"),
    (lambda: tone_sweep(1.5, tones_hz=[400.0, np.nan]), "NaN"),
    (lambda: tone_sweep(1.5, whole_count=500.5), "whole_count"),
    (lambda: hd3_db(0.0), "tone_rms_c"),
    (lambda: hd3_db(np.nan), "tone_rms_c"),
    (lambda: hd3_db(0.32, tc_per_c=-1250e-6), "tc_per_c"),
    (lambda: cancellation_db(np.nan, 0.0), "amplitude_error_percent"),
    (lambda: cancellation_db(-150.0, 0.0), "no tone"),
    (lambda: cancellation_db(0.0, np.inf), "phase_error_deg"),
])
def test_garbled_input_fails(call, message):
    with pytest.raises(ToneError, match=message) as error:
        call()
    print(f"refused: {error.value}")


def test_tone_error_is_a_value_error():
    assert issubclass(ToneError, ValueError)
