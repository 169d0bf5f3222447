"""Half-period counting tests."""

import numpy as np
import pytest

from thermo.counting import CountingError, count_crossings, crossing_times

FREQUENCY = 12.0e6
PERIOD = 1.0 / FREQUENCY


def pulse_train(duty, periods, step, rise=0.02):
    """Return a 0 to 1.2 V pulse train whose edges take rise periods each."""
    time = np.arange(0.0, periods * PERIOD, step)
    phase = (time / PERIOD) % 1.0
    voltage = np.select(
        [phase < rise, phase < duty, phase < duty + rise],
        [phase / rise, np.ones_like(phase), (duty + rise - phase) / rise],
        np.zeros_like(phase))
    return time, 1.2 * voltage


def test_crossings_of_an_asymmetric_pulse():
    # Place rising edges at 0.01 and falling edges at 0.31 of each period
    time, voltage = pulse_train(duty=0.3, periods=4, step=PERIOD / 997)
    crossings = crossing_times(time, voltage, 0.6)
    print(f"crossings {crossings / PERIOD}")

    expected = np.sort(np.concatenate([np.arange(4) + 0.01, np.arange(4) + 0.31]))
    assert crossings.size == 8
    assert np.allclose(crossings / PERIOD, expected, rtol=0, atol=1e-9)


def test_half_periods_in_a_window():
    # Count 24 MHz of half-periods for 20 periods
    time, voltage = pulse_train(duty=0.5, periods=30, step=PERIOD / 200)
    start, stop = 3.6 * PERIOD, 23.6 * PERIOD
    count = count_crossings(time, voltage, 0.6, start, stop)
    print(f"{count} half-periods in 20 periods")
    assert count == 40


def test_windows_add_up_without_loss_or_double_count():
    time, voltage = pulse_train(duty=0.4, periods=30, step=PERIOD / 50)

    # Put window ends exactly on crossings and between them
    crossings = crossing_times(time, voltage, 0.6)
    ends = [time[0], crossings[5], 7.73 * PERIOD, crossings[30], time[-1]]
    counts = [count_crossings(time, voltage, 0.6, a, b) for a, b in zip(ends[:-1], ends[1:])]
    print(f"window counts {counts}, total {crossings.size}")
    assert counts[0] == 6
    assert sum(counts) == crossings.size == 60


def test_interpolation_decides_a_close_window_end():
    # Ramp from 0 to 1 V in one 10 ns step, crossing 0.25 V at 12.5 ns
    time = np.array([0.0, 10e-9, 20e-9, 30e-9])
    voltage = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossing_times(time, voltage, 0.25) == pytest.approx([12.5e-9], abs=1e-18)
    assert count_crossings(time, voltage, 0.25, 0.0, 12.4e-9) == 0
    assert count_crossings(time, voltage, 0.25, 0.0, 12.6e-9) == 1
    assert count_crossings(time, voltage, 0.25, 12.6e-9, 30e-9) == 0


def test_falling_ramp_is_interpolated_on_its_own_samples():
    time = np.array([0.0, 10e-9, 20e-9])
    voltage = np.array([1.0, 1.0, 0.0])
    assert crossing_times(time, voltage, 0.25) == pytest.approx([17.5e-9], abs=1e-18)


def test_touching_the_threshold_is_no_crossing():
    time = np.arange(5) * 1e-9
    assert crossing_times(time, [0.0, 0.3, 0.6, 0.3, 0.0], 0.6).size == 0
    assert crossing_times(time, [0.0, 0.6, 1.2, 0.6, 0.0], 0.6) == pytest.approx([1e-9, 3e-9])


@pytest.mark.parametrize(
    "time, signal",
    [
        (None, [0.0, 1.0]),
        ([0.0, 1.0], None),
        ([], []),
        ([0.0], [1.0]),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, np.inf, 0.0]),
        ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]]),
        (["a", "b"], [0.0, 1.0]),
    ],
    ids=["no time", "no signal", "empty", "one sample", "unequal lengths", "time goes back",
         "repeated time", "NaN time", "NaN signal", "infinite signal", "two-dimensional",
         "text"],
)
def test_garbled_records_fail(time, signal):
    with pytest.raises(CountingError):
        crossing_times(time, signal, 0.5)
    with pytest.raises(CountingError):
        count_crossings(time, signal, 0.5, 0.1, 0.9)


@pytest.mark.parametrize(
    "threshold, start, stop",
    [
        (np.nan, 0.0, 1.0),
        (None, 0.0, 1.0),
        (0.5, 1.0, 0.5),
        (0.5, 0.5, 0.5),
        (0.5, -1.0, 1.0),
        (0.5, 0.0, 5.0),
        (0.5, np.nan, 1.0),
        (0.5, 0.0, None),
    ],
    ids=["NaN threshold", "no threshold", "reversed", "empty interval", "before record",
         "after record", "NaN start", "no stop"],
)
def test_garbled_intervals_fail(threshold, start, stop):
    time = np.linspace(0.0, 2.0, 21)
    signal = np.sin(2 * np.pi * time)
    with pytest.raises(CountingError):
        count_crossings(time, signal, threshold, start, stop)
