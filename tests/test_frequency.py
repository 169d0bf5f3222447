"""Frequency extraction tests."""

import numpy as np
import pytest

from thermo.frequency import FrequencyError, crossing_times, measure_frequency

FREQUENCY = 12.0e6
PERIOD = 1.0 / FREQUENCY


def pulse_train(frequency, duty, periods, step, rise=0.02, start=0.0):
    """Return a 0 to 1.2 V pulse train with linear edges of rise periods."""
    period = 1.0 / frequency
    time = np.arange(start, start + periods * period, step)
    phase = ((time - start) / period) % 1.0
    high = duty - rise
    voltage = np.select(
        [phase < rise, phase < high, phase < duty + rise],
        [phase / rise, np.ones_like(phase), (duty + rise - phase) / rise],
        np.zeros_like(phase))
    return time, 1.2 * voltage


def test_rising_and_falling_crossings_of_an_asymmetric_pulse():
    # Place edges at known times
    time, voltage = pulse_train(FREQUENCY, duty=0.3, periods=5, step=PERIOD / 1000)
    rising = crossing_times(time, voltage, 0.6, "rising")
    falling = crossing_times(time, voltage, 0.6, "falling")
    print(f"rising {rising[:2]}, falling {falling[:2]}")

    # Check against the pulse shape, 0.01 and 0.31 of a period
    expected_rising = (np.arange(5) + 0.01) * PERIOD
    expected_falling = (np.arange(5) + 0.31) * PERIOD
    assert rising.size == 5 and falling.size == 5
    assert np.allclose(rising, expected_rising, rtol=0, atol=1e-6 * PERIOD)
    assert np.allclose(falling, expected_falling, rtol=0, atol=1e-6 * PERIOD)


def test_interpolation_between_coarse_samples():
    # Ramp from 0 to 1 V across one 10 ns step
    time = np.array([0.0, 10e-9, 20e-9, 30e-9])
    voltage = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossing_times(time, voltage, 0.25) == pytest.approx([12.5e-9], abs=1e-18)
    assert crossing_times(time[::-1] * -1.0 + 30e-9, voltage[::-1], 0.25,
                          "falling") == pytest.approx([17.5e-9], abs=1e-18)


def test_sample_on_threshold_counts_once():
    time = np.arange(5) * 1e-9
    voltage = np.array([0.0, 0.6, 1.2, 0.6, 0.0])
    assert crossing_times(time, voltage, 0.6, "rising") == pytest.approx([1e-9])
    assert crossing_times(time, voltage, 0.6, "falling") == pytest.approx([3e-9])


def test_frequency_of_a_pulse_train():
    time, voltage = pulse_train(FREQUENCY, duty=0.3, periods=40, step=PERIOD / 200)
    for edge in ("rising", "falling"):
        result = measure_frequency(time, voltage, 0.6, edge)
        print(f"{edge}: {result.frequency_hz:.1f} Hz over {result.period_count} periods")
        assert result.frequency_hz == pytest.approx(FREQUENCY, rel=1e-9)
        assert result.period_count == 39


def test_half_period_ignores_duty_cycle():
    # End after a falling edge so the crossing count is even
    time, voltage = pulse_train(FREQUENCY, duty=0.3, periods=10.2, step=PERIOD / 400)
    result = measure_frequency(time, voltage, 0.6)
    print(f"half period {result.half_period_s * 1e9:.4f} ns "
          f"over {result.half_period_count} half periods")
    assert result.half_period_count % 2 == 0
    assert result.half_period_s == pytest.approx(PERIOD / 2, rel=1e-9)


def test_first_crossing_follows_the_edge():
    time, voltage = pulse_train(FREQUENCY, duty=0.5, periods=4, step=PERIOD / 500)
    rising = measure_frequency(time, voltage, 0.6, "rising")
    falling = measure_frequency(time, voltage, 0.6, "falling")
    assert rising.first_crossing_s == pytest.approx(0.01 * PERIOD, abs=1e-6 * PERIOD)
    assert falling.first_crossing_s == pytest.approx(0.51 * PERIOD, abs=1e-6 * PERIOD)


def test_sine_on_uneven_time_steps():
    # Sample a 10.2 MHz sine at random instants
    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(0.5e-9, 1.5e-9, 20000))
    voltage = 0.6 + 0.5 * np.sin(2 * np.pi * 10.2e6 * time + 0.3)
    result = measure_frequency(time, voltage, 0.6)
    print(f"sine: {result.frequency_hz:.1f} Hz")
    assert result.frequency_hz == pytest.approx(10.2e6, rel=2e-5)
    assert result.half_period_s == pytest.approx(0.5 / 10.2e6, rel=2e-5)


def test_chirp_tells_the_edges_apart():
    # Rise through 0.5 V at 20, 100, 170 ns and fall at 60, 140, 190 ns
    time = np.array([0, 40, 80, 120, 160, 180, 200]) * 1e-9
    voltage = np.array([0, 1, 0, 1, 0, 1, 0], dtype=float)
    rising = measure_frequency(time, voltage, 0.5, "rising")
    falling = measure_frequency(time, voltage, 0.5, "falling")
    assert rising.frequency_hz == pytest.approx(2 / 150e-9)
    assert falling.frequency_hz == pytest.approx(2 / 130e-9)
    assert rising.period_count == falling.period_count == 2
    assert rising.half_period_s == pytest.approx(150e-9 / 4)
    assert falling.half_period_s == pytest.approx(150e-9 / 4)


@pytest.mark.parametrize("time, voltage, message", [
    ([], [], "empty"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "samples"),
    ([0.0], [0.0], "two samples"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 0.0, 1.0], "voltage contains NaN"),
    ([0.0, np.nan, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0], "time contains NaN"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, np.inf, 0.0, 1.0], "voltage contains NaN"),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0], "increase strictly"),
    ([0.0, 1.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0], "increase strictly"),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]], "one-dimensional"),
])
def test_garbled_waveform_fails(time, voltage, message):
    with pytest.raises(FrequencyError, match=message):
        measure_frequency(time, voltage, 0.5)


def test_too_few_crossings_fail():
    time = np.arange(6) * 1e-9
    with pytest.raises(FrequencyError, match="whole periods"):
        measure_frequency(time, np.full(6, 0.2), 0.6)
    with pytest.raises(FrequencyError, match="whole periods"):
        measure_frequency(time, np.array([0, 1, 0, 0, 0, 0.0]), 0.5)
    with pytest.raises(FrequencyError, match="at least 3"):
        measure_frequency(time, np.array([0, 1, 0, 1, 0, 1.0]), 0.5, minimum_periods=3)


def test_bad_arguments_fail():
    time = np.arange(6) * 1e-9
    voltage = np.array([0, 1, 0, 1, 0, 1.0])
    with pytest.raises(FrequencyError, match="edge"):
        measure_frequency(time, voltage, 0.5, edge="both")
    with pytest.raises(FrequencyError, match="threshold"):
        measure_frequency(time, voltage, float("nan"))
    with pytest.raises(FrequencyError, match="minimum_periods"):
        measure_frequency(time, voltage, 0.5, minimum_periods=0)
    with pytest.raises(ValueError):
        measure_frequency(time, ["a"] * 6, 0.5)


GOOD_TIME = np.arange(6) * 1e-9
GOOD_VOLTAGE = np.array([0, 1, 0, 1, 0, 1.0])


@pytest.mark.parametrize("time, voltage, message", [
    ([], [], "empty"),
    (GOOD_TIME, [], "empty"),
    (GOOD_TIME[:5], GOOD_VOLTAGE, "samples"),
    (GOOD_TIME, np.r_[GOOD_VOLTAGE, 0.0], "samples"),
    (np.r_[GOOD_TIME[:5], np.nan], GOOD_VOLTAGE, "time contains NaN"),
    (np.r_[GOOD_TIME[:5], np.inf], GOOD_VOLTAGE, "time contains NaN"),
    (np.r_[-np.inf, GOOD_TIME[1:]], GOOD_VOLTAGE, "time contains NaN"),
    (GOOD_TIME, np.r_[GOOD_VOLTAGE[:5], -np.inf], "voltage contains NaN"),
    (GOOD_TIME[::-1], GOOD_VOLTAGE, "increase strictly"),
    (np.zeros(6), GOOD_VOLTAGE, "increase strictly"),
    (GOOD_TIME.reshape(2, 3), GOOD_VOLTAGE, "one-dimensional"),
    (None, GOOD_VOLTAGE, "one-dimensional"),
])
@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_garbled_waveform_fails_crossing_times(time, voltage, message, edge):
    with pytest.raises(FrequencyError, match=message) as error:
        crossing_times(time, voltage, 0.5, edge)
    print(f"{edge}: refused: {error.value}")


@pytest.mark.parametrize("threshold", [float("inf"), float("-inf"), float("nan")])
def test_garbled_threshold_fails(threshold):
    with pytest.raises(FrequencyError, match="threshold") as error:
        crossing_times(GOOD_TIME, GOOD_VOLTAGE, threshold)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("minimum_periods", [0, -1, 1.5])
def test_garbled_minimum_periods_fails(minimum_periods):
    with pytest.raises(FrequencyError, match="minimum_periods") as error:
        measure_frequency(GOOD_TIME, GOOD_VOLTAGE, 0.5, minimum_periods=minimum_periods)
    print(f"refused: {error.value}")


def test_garbled_time_after_good_samples_fails():
    # Step back once, late in a long record
    time, voltage = pulse_train(FREQUENCY, duty=0.5, periods=20, step=PERIOD / 100)
    time = time.copy()
    time[1500] = time[1498]
    with pytest.raises(FrequencyError, match="sample 1500") as error:
        measure_frequency(time, voltage, 0.6)
    print(f"refused: {error.value}")
