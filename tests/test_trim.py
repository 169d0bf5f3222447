"""Trim computation tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from thermo import trim
from thermo.conversion import count_to_temperature, load_conversion, read_conversion_table
from thermo.trim import (CODE_MIDDLE, NORMAL_WINDOW_S, TEST_WINDOW_S, TrimError,
                         count_at_code, reading_temperature, resistance_ratio,
                         run_trim, trim_code, window_count, window_phases)

ROOT = Path(__file__).resolve().parent.parent
STEP = 1.0 / 624
SEEDS = range(20)


def oscillator(normal_counts):
    """Return frequency_at_code for a part that holds normal_counts at code 128."""
    frequency_mid = normal_counts / (2.0 * NORMAL_WINDOW_S)
    return lambda code: frequency_mid / resistance_ratio(code)


def test_windows():
    assert NORMAL_WINDOW_S == pytest.approx(20.8333e-6, rel=1e-5)
    assert TEST_WINDOW_S / NORMAL_WINDOW_S == pytest.approx(32.0, rel=1e-12)


def test_resistance_ratio():
    # Take one 32nd of a unit per code, from 752 32nds at code 0
    assert resistance_ratio(128) == 1.0
    assert resistance_ratio(0) == pytest.approx(752 / 624)
    assert resistance_ratio(255) == pytest.approx(497 / 624)
    assert resistance_ratio(128) - resistance_ratio(129) == pytest.approx(STEP)
    assert resistance_ratio(0) == pytest.approx(1.2051, abs=1e-4)
    assert resistance_ratio(255) == pytest.approx(0.7965, abs=1e-4)


def test_code_bits():
    assert trim.code_bits(128) == (1, 0, 0, 0, 0, 0, 0, 0)
    assert trim.code_bits(1) == (0, 0, 0, 0, 0, 0, 0, 1)
    assert trim.code_bits(103) == (0, 1, 1, 0, 0, 1, 1, 1)
    assert trim.code_bits(255) == (1,) * 8
    with pytest.raises(TrimError, match="trim code"):
        trim.code_bits(256)


@pytest.mark.parametrize("code", [-1, 256, 1.5, 128.0, True, None, "128"])
def test_bad_code_fails(code):
    with pytest.raises(TrimError, match="trim code"):
        resistance_ratio(code)


def test_count_follows_one_over_r():
    assert count_at_code(16000, 128) == pytest.approx(16000)
    assert count_at_code(16000, 0) == pytest.approx(16000 * 624 / 752)
    assert count_at_code(16000, 255) == pytest.approx(20088.5312, abs=1e-4)
    assert count_at_code(16000, 255) > count_at_code(16000, 254) > 16000
    assert count_at_code(16000, 0) < count_at_code(16000, 1) < 16000


def test_window_count_counts_half_periods():
    # Fill a normal window with 500 half periods
    assert window_count(12.0e6, NORMAL_WINDOW_S, 0.0) == 500
    assert window_count(12.0e6, NORMAL_WINDOW_S, 0.999) == 500
    assert window_count(12.0e6, TEST_WINDOW_S, 0.0) == 16000

    # Read 250.4 half periods as 250 or 251
    frequency = 250.4 / (2.0 * NORMAL_WINDOW_S)
    assert window_count(frequency, NORMAL_WINDOW_S, 0.0) == 250
    assert window_count(frequency, NORMAL_WINDOW_S, 0.59) == 250
    assert window_count(frequency, NORMAL_WINDOW_S, 0.61) == 251


def test_window_count_mean_over_phase():
    frequency = 500.37 / (2.0 * NORMAL_WINDOW_S)
    counts = [window_count(frequency, NORMAL_WINDOW_S, phase)
              for phase in window_phases(3, 4000)]
    print(f"mean count {np.mean(counts):.4f} over {len(counts)} phases")
    assert set(counts) == {500, 501}
    assert np.mean(counts) == pytest.approx(500.37, abs=0.02)


@pytest.mark.parametrize("arguments, message", [
    ((0.0, NORMAL_WINDOW_S, 0.5), "frequency_hz"),
    ((-12e6, NORMAL_WINDOW_S, 0.5), "frequency_hz"),
    ((float("nan"), NORMAL_WINDOW_S, 0.5), "frequency_hz"),
    ((12e6, 0.0, 0.5), "window_s"),
    ((12e6, float("inf"), 0.5), "window_s"),
    ((12e6, NORMAL_WINDOW_S, 1.0), "phase"),
    ((12e6, NORMAL_WINDOW_S, -0.1), "phase"),
    ((12e6, NORMAL_WINDOW_S, float("nan")), "phase"),
    (("12e6", NORMAL_WINDOW_S, 0.5), "frequency_hz"),
])
def test_bad_window_fails(arguments, message):
    with pytest.raises(TrimError, match=message):
        window_count(*arguments)


def test_window_phases_are_seeded():
    first = window_phases(11, 5)
    assert np.array_equal(first, window_phases(11, 5))
    assert not np.array_equal(first, window_phases(12, 5))
    assert np.all((first >= 0.0) & (first < 1.0))
    with pytest.raises(TrimError, match="seed"):
        window_phases(-1, 5)
    with pytest.raises(TrimError, match="count"):
        window_phases(1, 0)


def test_trim_code_direction():
    # Raise R (lower code) for a fast part and lower it for a slow one
    assert trim_code(16000).code == CODE_MIDDLE
    fast = trim_code(16256)
    slow = trim_code(15744)
    print(f"fast {fast}, slow {slow}")
    assert fast.code == 118 and fast.ideal_code == pytest.approx(118.016)
    assert slow.code == 138 and slow.ideal_code == pytest.approx(137.984)
    assert not fast.saturated and not slow.saturated


def test_trim_code_target():
    assert trim_code(8000, n_target=8000).code == 128
    assert trim_code(16000, n_target=8000).saturated
    assert trim_code(16000, n_target=8000).code == 0
    assert trim_code(8000, n_target=16000).code == 255


def test_trim_code_saturation_both_ends():
    fast = trim_code(20000)
    slow = trim_code(12000)
    assert (fast.code, fast.saturated) == (0, True)
    assert (slow.code, slow.saturated) == (255, True)
    assert fast.ideal_code == pytest.approx(-28.0)
    assert slow.ideal_code == pytest.approx(284.0)

    # Saturate only past the rounding edge of each end code
    assert trim_code(12733) == trim.TrimCode(255, pytest.approx(255.413, abs=1e-4), False)
    assert trim_code(12728).saturated
    assert trim_code(19292) == trim.TrimCode(0, pytest.approx(-0.388, abs=1e-4), False)
    assert trim_code(19297).saturated


def test_trim_code_lands_within_half_a_step():
    for n_mid in range(12820, 19210, 37):
        result = trim_code(n_mid)
        error = count_at_code(n_mid, result.code) / 16000 - 1.0
        assert not result.saturated, n_mid
        assert abs(error) <= 0.5 / (752 - result.code) * 1.0001, n_mid


@pytest.mark.parametrize("n_mid", [0, -5, 1.5, float("nan"), "16000", True, None])
def test_bad_mid_count_fails(n_mid):
    with pytest.raises(TrimError, match="n_mid"):
        trim_code(n_mid)


@pytest.mark.parametrize("n_target", [0, -1.0, float("nan"), float("inf"), "16000"])
def test_bad_target_fails(n_target):
    with pytest.raises(TrimError, match="n_target"):
        trim_code(16000, n_target)


def test_r1_normal_window_cannot_trim_250_4():
    # Target a 250-count window, where one count is 0.4 %
    part = oscillator(250.4)
    ideal = 752 - 624 * 250.4 / 250
    print(f"ideal code {ideal:.4f}")
    assert ideal == pytest.approx(127.0016)

    # Read single normal windows
    normal_codes = set()
    for phase in window_phases(1, 200):
        count = window_count(part(CODE_MIDDLE), NORMAL_WINDOW_S, phase)
        normal_codes.add(trim_code(count, n_target=250).code)
    print(f"normal-window codes {sorted(normal_codes)}")
    # Miss the ideal by a whole step on either side, never landing on it
    assert normal_codes == {126, 128}
    misses = sorted(abs(code - ideal) for code in normal_codes)
    assert misses == pytest.approx([0.9984, 1.0016], abs=1e-4)

    # Read the long window
    for seed in SEEDS:
        result = run_trim(part, seed, n_target=8000)
        print(f"seed {seed}: n_mid {result.n_mid}, code {result.code}, "
              f"n_verify {result.n_verify}")
        assert result.n_mid in (8012, 8013)
        assert result.code == 127 and not result.saturated
        assert abs(result.n_verify / 8000 - 1.0) <= STEP


def test_r1_long_window_trims_500_37():
    part = oscillator(500.37)
    ideal = 752 - 624 * 500.37 / 500
    print(f"ideal code {ideal:.4f}")

    # Round single normal windows to either side
    normal_codes = {trim_code(window_count(part(CODE_MIDDLE), NORMAL_WINDOW_S, phase),
                              n_target=500).code
                    for phase in window_phases(2, 200)}
    assert normal_codes == {127, 128}

    # Land long windows within one trim step
    for seed in SEEDS:
        result = run_trim(part, seed)
        deviation = result.n_verify / 16000 - 1.0
        print(f"seed {seed}: n_mid {result.n_mid}, code {result.code}, "
              f"n_verify {result.n_verify}, {deviation * 100:+.4f} %")
        assert result.n_mid in (16011, 16012)
        assert result.code == 128
        assert abs(result.code - ideal) <= 0.5
        assert abs(deviation) <= STEP


def test_run_trim_is_reproducible():
    part = oscillator(503.7)
    assert run_trim(part, 5) == run_trim(part, 5)
    phases = window_phases(5, 2)
    result = run_trim(part, 5)
    assert (result.mid_phase, result.verify_phase) == tuple(phases)


def test_run_trim_reads_at_the_new_code():
    codes = []

    def part(code):
        codes.append(code)
        return 12.0e6 * 1.05 / resistance_ratio(code)

    result = run_trim(part, 9)
    assert codes == [128, result.code]
    assert result.n_mid == 16800
    assert result.code == 97
    assert result.n_verify == pytest.approx(16000, abs=16000 * STEP)


def test_run_trim_bad_input_fails():
    with pytest.raises(TrimError, match="callable"):
        run_trim(12e6, 0)
    with pytest.raises(TrimError, match="frequency_hz"):
        run_trim(lambda code: float("nan"), 0)
    with pytest.raises(TrimError, match="n_mid"):
        run_trim(lambda code: 1.0, 0)
    with pytest.raises(TrimError, match="20-bit"):
        run_trim(lambda code: 1e9, 0)
    with pytest.raises(TrimError, match="seed"):
        run_trim(oscillator(500), 1.5)


def test_corners_read_without_trim_residue():
    # Scale the typical part by its R C spread
    conversion = load_conversion()
    table = read_conversion_table(ROOT / conversion.source_table)
    temperatures = table.temperatures
    typical = dict(zip(table.temperatures, table.frequencies))
    slope = conversion.c1 + 2.0 * conversion.c2 * 1.3

    for scale, saturates in ((0.75, True), (0.81, True), (0.95, False), (1.0, False),
                             (1.07, False), (1.21, False), (1.3, True)):
        def part(code, temperature=27.0):
            return typical[temperature] / (scale * resistance_ratio(code))

        # Trim, then read every table temperature
        result = run_trim(part, 17)
        worst = 0.0
        for temperature in temperatures:
            count = 2.0 * part(result.code, temperature) * NORMAL_WINDOW_S
            reading = count_to_temperature(count, result.n_verify)
            exact = conversion.temperature(typical[temperature] / typical[27.0])
            worst = max(worst, abs(reading - exact))
        print(f"scale {scale}: code {result.code}, saturated {result.saturated}, "
              f"n_verify {result.n_verify}, worst {worst:.4f} K")

        # Allow one verify count and nothing for the code
        assert result.saturated == saturates
        assert worst <= slope * 1.3 / result.n_verify + 1e-9


def test_reading_temperature():
    # Read the trim point and both ends
    at_trim = reading_temperature(500, 16000)
    hot = reading_temperature(643, 16000)
    cold = reading_temperature(426, 16000)
    print(f"cold {cold:.2f}, trim {at_trim:.2f}, hot {hot:.2f} C")
    assert at_trim == pytest.approx(27.0, abs=0.1)
    assert 100.0 < hot < 140.0
    assert -35.0 < cold < -10.0
    assert reading_temperature(16000, 16000, window_ratio=1.0) == at_trim


@pytest.mark.parametrize("count, n_verify, message", [
    (0, 16000, "count"),
    (-3, 16000, "count"),
    (500.5, 16000, "count"),
    (float("nan"), 16000, "count"),
    (500, 0, "n_verify"),
    (500, None, "n_verify"),
])
def test_bad_reading_fails(count, n_verify, message):
    with pytest.raises(TrimError, match=message):
        reading_temperature(count, n_verify)


def test_constants_match_the_counter():
    assert math.isclose(TEST_WINDOW_S, 8192 / 12.288e6)
    assert trim.DEFAULT_TARGET_COUNT == 16000


@pytest.mark.parametrize("n_mid", [0, -1.0, float("nan"), float("inf"), "16000", None,
                                   [16000], np.array([16000.0])])
def test_bad_count_at_code_fails(n_mid):
    with pytest.raises(TrimError, match="n_mid") as error:
        count_at_code(n_mid, CODE_MIDDLE)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("n_mid", [float("inf"), float("-inf"), [16000], np.array([]),
                                   16000.5])
def test_bad_mid_count_shape_fails(n_mid):
    with pytest.raises(TrimError, match="n_mid") as error:
        trim_code(n_mid)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("frequency", [[12e6], np.array([]), np.array([12e6]), None])
def test_window_count_refuses_arrays(frequency):
    with pytest.raises(TrimError, match="frequency_hz") as error:
        window_count(frequency, NORMAL_WINDOW_S, 0.5)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("seed, count, message", [
    (float("nan"), 3, "seed"),
    (1.0, 3, "seed"),
    (None, 3, "seed"),
    (1, 2.0, "count"),
    (1, -3, "count"),
])
def test_bad_window_phases_fails(seed, count, message):
    with pytest.raises(TrimError, match=message) as error:
        window_phases(seed, count)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("frequency, message", [
    (float("inf"), "frequency_hz"),
    (-12e6, "frequency_hz"),
    (None, "frequency_hz"),
    (np.array([12e6]), "frequency_hz"),
    (np.array([]), "frequency_hz"),
    ("12e6", "frequency_hz"),
])
def test_run_trim_refuses_garbled_frequencies(frequency, message):
    with pytest.raises(TrimError, match=message) as error:
        run_trim(lambda code: frequency, 0)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("keywords, message", [
    ({"window_s": 0.0}, "window_s"),
    ({"window_s": float("nan")}, "window_s"),
    ({"window_s": -TEST_WINDOW_S}, "window_s"),
    ({"n_target": float("nan")}, "n_target"),
    ({"n_target": 0}, "n_target"),
])
def test_run_trim_refuses_garbled_settings(keywords, message):
    with pytest.raises(TrimError, match=message) as error:
        run_trim(oscillator(500), 0, **keywords)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("count, n_verify, message", [
    (float("inf"), 16000, "count"),
    ([500], 16000, "count"),
    (np.array([]), 16000, "count"),
    (500, float("inf"), "n_verify"),
    (500, 16000.5, "n_verify"),
    (500, [16000], "n_verify"),
])
def test_bad_reading_shape_fails(count, n_verify, message):
    with pytest.raises(TrimError, match=message) as error:
        reading_temperature(count, n_verify)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("window_ratio", [0.0, -32.0, float("nan"), float("inf")])
def test_bad_window_ratio_fails(window_ratio):
    # Refuse it in the conversion, whose error is a ValueError too
    with pytest.raises(ValueError, match="window_ratio") as error:
        reading_temperature(500, 16000, window_ratio=window_ratio)
    print(f"refused: {error.value}")
