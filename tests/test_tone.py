"""Tone recovery tests."""

import math

import numpy as np
import pytest

from thermo import tone
from thermo.tone import (AMPLITUDE_LIMIT_PERCENT, PHASE_LIMIT_DEG, RECORD_WINDOWS,
                         SAMPLE_RATE_HZ, WINDOW_S, ToneError, cancellation_db,
                         demodulate, demodulate_dithered, dither_sequence, dither_sweep,
                         edge_phases, hd3_db, lfsr_dither, recover_tone, repeat_windows,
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


# Dither of the logic and its subtraction

FIRST_NUMBERS = [196, 98, 59, 13, 187, 119, 31, 191, 195, 58, 253, 58, 202, 162, 55, 3]
STEP = 1.0 / 110.0
STEP_TOLERANCE = 0.02

# Spread of the step fitted over a sweep, some 0.6 % rms a record
STEP_SPREAD = 0.05
DITHER_JITTER = 0.034
DITHER_COUNT = 502.3
DITHER_SLOPE = 1.6

# Reduced sweep of the tests, every fraction at three tone phases and two seeds
REDUCED = dict(tone_phases_deg=(0.0, 45.0, 90.0), seeds=(1, 2))


def step_matches(fitted, known):
    return abs(fitted / known - 1.0) <= STEP_TOLERANCE


def lfsr_by_steps(windows):
    """Step the LFSR bit by bit, as the logic does."""
    state, numbers = 0xACE1, []
    for _ in range(windows):
        for _ in range(8):
            lsb = state & 1
            state >>= 1
            if lsb:
                state ^= 0xB400
        numbers.append(state & 0xFF)
    return numbers


def test_lfsr_numbers():
    numbers = lfsr_dither(16)
    print(f"first numbers {numbers.tolist()}")
    assert numbers.tolist() == FIRST_NUMBERS

    # Compare the tabulated sequence with single steps
    assert lfsr_dither(3000).tolist() == lfsr_by_steps(3000)

    # Check the period and the share of each number
    period = lfsr_dither(tone.LFSR_PERIOD_WINDOWS)
    share = np.bincount(period, minlength=256)
    print(f"period {period.size} windows, zero {share[0]} times, others "
          f"{share[1:].min()} to {share[1:].max()} times, mean {period.mean():.4f}")
    assert lfsr_dither(16, tone.LFSR_PERIOD_WINDOWS).tolist() == FIRST_NUMBERS
    assert lfsr_dither(20, tone.LFSR_PERIOD_WINDOWS - 4).tolist()[4:] == FIRST_NUMBERS
    assert share[0] == 255 and share[1:].min() == share[1:].max() == 256


def test_dither_off_and_coarse_levels():
    off = dither_sequence(9600, enabled=False)
    print(f"dither off {off[:6].tolist()}, mean {off.mean()}")
    assert off[:4].tolist() == [127, 128, 127, 128]
    assert off.mean() == 127.5

    # Keep the low bits for a coarser dither
    assert dither_sequence(16, levels=16).tolist() == [n & 15 for n in FIRST_NUMBERS]
    assert dither_sequence(16, levels=2).tolist() == [n & 1 for n in FIRST_NUMBERS]
    assert dither_sequence(16).tolist() == FIRST_NUMBERS


def test_counter_model_adds_the_dither():
    # Step the phase by d s, and by the charge where d is not zero
    windows = 2000
    numbers = lfsr_dither(windows, 77)
    deviation = window_mean_tone(0.002, 400.0, 0.4, windows)
    plain = edge_phases(DITHER_COUNT, deviation, 0.375, DITHER_JITTER, SEED)
    dithered = edge_phases(DITHER_COUNT, deviation, 0.375, DITHER_JITTER, SEED,
                           dither=numbers, step=STEP, switching_charge=0.05)
    added = np.cumsum(numbers * STEP + 0.05 * (numbers > 0))
    print(f"{windows} windows: dither adds {added[-1]:.3f} half periods, "
          f"largest model difference {np.max(np.abs(dithered[1:] - plain[1:] - added)):.2e}")
    assert dithered[0] == plain[0] == 0.375
    assert dithered[1:] - plain[1:] == pytest.approx(added, abs=1e-8)

    # Count with the phase carried
    counts = window_counts(DITHER_COUNT, deviation, 0.375, DITHER_JITTER, SEED,
                           dither=numbers, step=STEP, switching_charge=0.05)
    assert counts.sum() == math.floor(dithered[-1])
    assert np.array_equal(counts, np.diff(np.floor(dithered)))


def dithered_record(tone_hz, step, numbers=None, modelled=None, charge=0.0,
                    phase_deg=30.0, windows=RECORD_WINDOWS):
    """Return the counts of a tone through the dithered counter, and its dither."""
    numbers = lfsr_dither(windows, 4321) if numbers is None else numbers
    modelled = numbers if modelled is None else modelled
    deviation = DITHER_SLOPE * window_mean_tone(TONE_PEAK_C, tone_hz,
                                                math.radians(phase_deg),
                                                windows) / DITHER_COUNT
    counts = window_counts(DITHER_COUNT, deviation, 0.125, DITHER_JITTER, SEED,
                           dither=modelled, step=step, switching_charge=charge)
    return counts, numbers


@pytest.mark.parametrize("tone_hz, amplitude_percent, phase_deg", [
    (400.0, 0.3, 0.2),
    (12000.0, AMPLITUDE_LIMIT_PERCENT, PHASE_LIMIT_DEG),
])
def test_recovery_with_a_known_step(tone_hz, amplitude_percent, phase_deg):
    counts, numbers = dithered_record(tone_hz, STEP)
    result = demodulate_dithered(counts, numbers, DITHER_SLOPE, tone_hz)
    error = 100.0 * (result.amplitude / TONE_PEAK_C - 1.0)
    print(f"{tone_hz:g} Hz: step {result.step:.6f} against {STEP:.6f} "
          f"({100.0 * (result.step / STEP - 1.0):+.2f} %), {error:+.3f} %, "
          f"{math.degrees(result.phase_rad) - 30.0:+.3f} deg, mean {result.mean_count:.3f}, "
          f"charge {result.switching_charge:+.3f}")
    assert step_matches(result.step, STEP)
    assert abs(error) <= amplitude_percent
    assert abs(math.degrees(result.phase_rad) - 30.0) <= phase_deg
    assert result.mean_count == pytest.approx(DITHER_COUNT, abs=0.1)
    assert abs(result.switching_charge) <= 0.2


@pytest.mark.parametrize("scheme", ["doubled step", "swapped sign"])
def test_step_check_catches_a_wrong_model(scheme):
    # Make the counts with twice the step, or with the leg reversed
    numbers = lfsr_dither(RECORD_WINDOWS, 4321)
    if scheme == "doubled step":
        counts, _ = dithered_record(400.0, 2.0 * STEP, numbers)
    else:
        counts, _ = dithered_record(400.0, STEP, numbers, modelled=255 - numbers)
    result = demodulate_dithered(counts, numbers, DITHER_SLOPE, 400.0)
    print(f"{scheme}: fitted step {result.step:+.6f} against {STEP:.6f}")
    assert not step_matches(result.step, STEP)


def test_recovery_fits_the_switching_charge():
    counts, numbers = dithered_record(12000.0, STEP, charge=0.3)
    result = demodulate_dithered(counts, numbers, DITHER_SLOPE, 12000.0)
    error = 100.0 * (result.amplitude / TONE_PEAK_C - 1.0)
    print(f"charge 0.3: fitted {result.switching_charge:+.3f} over "
          f"{np.count_nonzero(numbers == 0)} windows with d = 0, step {result.step:.6f}, "
          f"{error:+.3f} %, {math.degrees(result.phase_rad) - 30.0:+.3f} deg")
    assert result.switching_charge == pytest.approx(0.3, abs=0.2)
    assert step_matches(result.step, STEP)
    assert abs(error) <= AMPLITUDE_LIMIT_PERCENT
    assert abs(math.degrees(result.phase_rad) - 30.0) <= PHASE_LIMIT_DEG

    # Drop the charge where the record can't tell it apart
    off = dither_sequence(RECORD_WINDOWS, enabled=False)
    counts, _ = dithered_record(12000.0, STEP, numbers=off)
    assert math.isnan(demodulate_dithered(counts, off, DITHER_SLOPE, 12000.0).switching_charge)


def test_sweep_case_matches_the_counter_model():
    # Run one case of the sweep alone through the counter and the recovery
    sweep = dither_sweep(DITHER_COUNT, DITHER_SLOPE, STEP, tones_hz=[12000.0],
                         tone_phases_deg=[22.5], fractions=[0.25], start_phases=[0.375],
                         seeds=[3])
    case = sweep.tones[0].worst_amplitude_case
    numbers = lfsr_dither(RECORD_WINDOWS, case.start_window)
    count = 502.25 - 127 * STEP
    deviation = DITHER_SLOPE * window_mean_tone(TONE_PEAK_C, 12000.0, math.radians(22.5),
                                                RECORD_WINDOWS) / count
    counts = window_counts(count, deviation, 0.375, dither=numbers, step=STEP)
    alone = demodulate_dithered(counts, numbers, DITHER_SLOPE, 12000.0)
    error = 100.0 * (alone.amplitude / TONE_PEAK_C - 1.0)
    print(f"sweep {case.amplitude_error_percent:+.6f} % and {case.phase_error_deg:+.6f} deg, "
          f"alone {error:+.6f} % and {math.degrees(alone.phase_rad) - 22.5:+.6f} deg")
    assert case.mean_count == 502.25 and case.seed == 3
    assert case.amplitude_error_percent == pytest.approx(error, abs=1e-6)
    assert case.phase_error_deg == pytest.approx(math.degrees(alone.phase_rad) - 22.5,
                                                 abs=1e-6)
    assert case.fitted_step == pytest.approx(alone.step, rel=1e-9)


def report(sweep):
    for result in sweep.tones:
        worst = result.worst_amplitude_case
        print(f"{result.tone_hz:g} Hz over {result.cases} cases: worst "
              f"{result.worst_amplitude_percent:.2f} % (fraction {worst.fraction:.2f}, "
              f"tone phase {worst.tone_phase_deg:g} deg) and {result.worst_phase_deg:.2f} deg "
              f"(fraction {result.worst_phase_case.fraction:.2f}), rms "
              f"{result.rms_amplitude_percent:.2f} % and {result.rms_phase_deg:.2f} deg, "
              f"{result.misses} misses")


def test_full_sweep_counts_its_cases():
    sweep = dither_sweep(DITHER_COUNT, DITHER_SLOPE, 1.0 / 128.0)
    report(sweep)
    assert sweep.cases == 2 * 9 * 20 * 2 * 4
    assert sweep.whole_count == 502
    for result in sweep.tones:
        errors = result.amplitude_errors_percent
        assert result.cases == errors.size == 1440
        assert errors.shape == result.phase_errors_deg.shape == (9, 20, 2, 4)
        assert result.worst_amplitude_percent == np.max(np.abs(errors))
        assert abs(result.worst_amplitude_case.amplitude_error_percent) == \
            result.worst_amplitude_percent
        assert abs(result.worst_phase_case.phase_error_deg) == result.worst_phase_deg
        assert result.rms_amplitude_percent == pytest.approx(np.sqrt(np.mean(errors ** 2)))
        assert result.misses == 0
    assert sweep.tone(400.0) is sweep.tones[0]
    assert sweep.within_limits
    with pytest.raises(ToneError, match="no tone"):
        sweep.tone(1000.0)


@pytest.mark.parametrize("step", [1.0 / 128.0, 1.0 / 110.0])
def test_fine_dither_meets_the_limits(step):
    sweep = dither_sweep(502.0, DITHER_SLOPE, step, **REDUCED)
    report(sweep)
    for result in sweep.tones:
        assert result.cases == 3 * 20 * 2 * 2
        assert result.worst_amplitude_percent <= AMPLITUDE_LIMIT_PERCENT
        assert result.worst_phase_deg <= PHASE_LIMIT_DEG
        print(f"{result.tone_hz:g} Hz: fitted step {result.fitted_step_min:.6f} to "
              f"{result.fitted_step_max:.6f} against {step:.6f}")
        assert result.fitted_step_min >= (1.0 - STEP_SPREAD) * step
        assert result.fitted_step_max <= (1.0 + STEP_SPREAD) * step


@pytest.mark.xfail(strict=True, reason=(
    "two levels of 0 and 0.5 half-period put the residues on a lattice of two points; "
    "without jitter the 12 kHz tone misses by 54.6 % and 18.9 deg on this sweep, "
    "and by 54.6 % and 34.6 deg over the whole sweep"))
def test_two_level_dither_meets_the_limits():
    sweep = dither_sweep(502.0, DITHER_SLOPE, 0.5, levels=2, **REDUCED)
    report(sweep)
    assert sweep.tone(12000.0).worst_amplitude_percent <= AMPLITUDE_LIMIT_PERCENT
    assert sweep.tone(12000.0).worst_phase_deg <= PHASE_LIMIT_DEG


@pytest.mark.xfail(strict=True, reason=(
    "sixteen levels of 1/8 half-period put the residues on a lattice of eight points; "
    "without jitter the 12 kHz tone misses by 9.3 % on this sweep, "
    "and by 16.5 % and 4.8 deg over the whole sweep"))
def test_sixteen_level_dither_meets_the_limits():
    sweep = dither_sweep(502.0, DITHER_SLOPE, 1.0 / 8.0, levels=16, **REDUCED)
    report(sweep)
    assert sweep.tone(12000.0).worst_amplitude_percent <= AMPLITUDE_LIMIT_PERCENT
    assert sweep.tone(12000.0).worst_phase_deg <= PHASE_LIMIT_DEG


def test_dither_off_locks_at_quarter_fractions():
    # Alternate 127 and 128, with the jitter estimate
    sweep = dither_sweep(502.0, DITHER_SLOPE, STEP, DITHER_JITTER, dither=False, **REDUCED)
    report(sweep)
    fast = sweep.tone(12000.0)
    assert not fast.within_limits
    assert fast.worst_amplitude_case.fraction in (0.0, 0.25, 0.5, 0.75)
    assert fast.worst_phase_case.fraction in (0.0, 0.25, 0.5, 0.75)
    assert sweep.tone(400.0).within_limits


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


D4 = [196, 98, 59, 13]
DITHERED_RECORD = np.arange(480) % 3 + 500.0
DITHER_480 = np.arange(480) % 200


@pytest.mark.parametrize("call, message", [
    (lambda: lfsr_dither(0), "windows"),
    (lambda: lfsr_dither(4, -1), "start_window"),
    (lambda: lfsr_dither(4, 1.5), "start_window"),
    (lambda: dither_sequence(4, enabled="yes"), "enabled"),
    (lambda: dither_sequence(4, levels=3), "levels"),
    (lambda: dither_sequence(4, levels=512), "levels"),
    (lambda: dither_sequence(4, levels=1), "levels"),
    (lambda: window_counts(500.3, np.zeros(4), dither=D4[:3], step=STEP), "dither has 3"),
    (lambda: window_counts(500.3, np.zeros(4), dither=D4, step=0.0), "step"),
    (lambda: window_counts(500.3, np.zeros(4), dither=D4, step=-STEP), "step"),
    (lambda: window_counts(500.3, np.zeros(4), dither=D4, step=np.nan), "step"),
    (lambda: window_counts(500.3, np.zeros(4), dither=D4), "needs its step"),
    (lambda: window_counts(500.3, np.zeros(4), step=STEP), "needs a dither"),
    (lambda: window_counts(500.3, np.zeros(4), switching_charge=0.1), "needs a dither"),
    (lambda: window_counts(500.3, np.zeros(4), dither=D4, step=STEP,
                           switching_charge=np.nan), "switching_charge"),
    (lambda: window_counts(500.3, np.zeros(4), dither=[1.0, np.nan, 2.0, 3.0],
                           step=STEP), "NaN"),
    (lambda: window_counts(500.3, np.zeros(4), dither=[0, 256, 1, 2], step=STEP), "lie in"),
    (lambda: window_counts(500.3, np.zeros(4), dither=[0, -1, 1, 2], step=STEP), "lie in"),
    (lambda: window_counts(500.3, np.zeros(4), dither=[0.5, 1, 1, 2], step=STEP), "whole"),
    (lambda: window_counts(500.3, np.zeros(2), dither=[[1, 2], [3, 4]], step=STEP),
     "dimension"),
    (lambda: window_counts(500.3, np.zeros(4), dither=["a"] * 4, step=STEP), "numbers"),
    (lambda: demodulate_dithered([], [], 1.6, 400.0), "empty"),
    (lambda: demodulate_dithered(np.r_[DITHERED_RECORD[:-1], np.nan], DITHER_480, 1.6,
                                 400.0), "NaN"),
    (lambda: demodulate_dithered(DITHERED_RECORD.reshape(240, 2), DITHER_480, 1.6,
                                 400.0), "dimensions"),
    (lambda: demodulate_dithered(DITHERED_RECORD, DITHER_480[:-1], 1.6, 400.0),
     "dither has 479"),
    (lambda: demodulate_dithered(DITHERED_RECORD, np.r_[DITHER_480, 1], 1.6, 400.0),
     "dither has 481"),
    (lambda: demodulate_dithered(DITHERED_RECORD, np.full(480, 127), 1.6, 400.0),
     "two numbers"),
    (lambda: demodulate_dithered(DITHERED_RECORD, DITHER_480, 0.0, 400.0),
     "counts_per_kelvin"),
    (lambda: demodulate_dithered(DITHERED_RECORD, DITHER_480, np.nan, 400.0),
     "counts_per_kelvin"),
    (lambda: demodulate_dithered(DITHERED_RECORD, DITHER_480, 1.6, 24000.0),
     "half the sample"),
    (lambda: demodulate_dithered(DITHERED_RECORD[:100], DITHER_480[:100], 1.6, 400.0),
     "one tone period"),
    (lambda: dither_sweep(np.nan, 1.6, STEP), "mean_count"),
    (lambda: dither_sweep(0.5, 1.6, STEP), "at least 1"),
    (lambda: dither_sweep(502.3, 0.0, STEP), "counts_per_kelvin"),
    (lambda: dither_sweep(502.3, 1.6, 0.0), "step"),
    (lambda: dither_sweep(502.3, 1.6, -STEP), "step"),
    (lambda: dither_sweep(502.3, 1.6, np.nan), "step"),
    (lambda: dither_sweep(502.3, 1.6, STEP, -0.034), "jitter_rms"),
    (lambda: dither_sweep(502.3, 1.6, STEP, np.nan), "jitter_rms"),
    (lambda: dither_sweep(502.3, 1.6, STEP, dither="off"), "dither must be"),
    (lambda: dither_sweep(502.3, 1.6, STEP, levels=3), "levels"),
    (lambda: dither_sweep(502.3, 1.6, STEP, switching_charge=np.inf), "switching_charge"),
    (lambda: dither_sweep(502.3, 1.6, STEP, fractions=[1.0]), "fractions"),
    (lambda: dither_sweep(502.3, 1.6, STEP, fractions=[]), "empty"),
    (lambda: dither_sweep(502.3, 1.6, STEP, fractions=[0.0, np.nan]), "NaN"),
    (lambda: dither_sweep(502.3, 1.6, STEP, start_phases=[1.0]), "start_phases"),
    (lambda: dither_sweep(502.3, 1.6, STEP, tone_phases_deg=[np.nan]), "NaN"),
    (lambda: dither_sweep(502.3, 1.6, STEP, tone_phases_deg=np.zeros((2, 2))),
     "dimensions"),
    (lambda: dither_sweep(502.3, 1.6, STEP, seeds=[]), "seeds"),
    (lambda: dither_sweep(502.3, 1.6, STEP, seeds=3), "seeds must be a sequence"),
    (lambda: dither_sweep(502.3, 1.6, STEP, seeds=[-1]), "seed"),
    (lambda: dither_sweep(502.3, 1.6, STEP, seeds=[1.5]), "seed"),
    (lambda: dither_sweep(502.3, 1.6, STEP, tones_hz=[24000.0]), "half the sample"),
    (lambda: dither_sweep(502.3, 1.6, STEP, tones_hz=[np.nan]), "NaN"),
    (lambda: dither_sweep(502.3, 1.6, STEP, tones_hz=[1.0]), "one tone period"),
    (lambda: dither_sweep(502.3, 1.6, STEP, tone_rms_c=0.0), "tone_rms_c"),
    (lambda: dither_sweep(502.3, 1.6, STEP, windows=4), "windows"),
    (lambda: dither_sweep(502.3, 1.6, STEP, progress="print"), "callable"),
])
def test_garbled_dither_input_fails(call, message):
    with pytest.raises(ToneError, match=message) as error:
        call()
    print(f"refused: {error.value}")


def test_tone_error_is_a_value_error():
    assert issubclass(ToneError, ValueError)
