"""Frequency from crossing times."""

from dataclasses import dataclass

import numpy as np

EDGES = ("rising", "falling")


class FrequencyError(ValueError):
    """Raised when a waveform can't give a frequency."""


@dataclass(frozen=True)
class FrequencyMeasurement:
    frequency_hz: float
    half_period_s: float
    period_count: int
    half_period_count: int
    first_crossing_s: float
    last_crossing_s: float


def _check_waveform(time, voltage, threshold):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)

    # Check shapes
    if time.ndim != 1 or voltage.ndim != 1:
        raise FrequencyError("time and voltage must be one-dimensional arrays")
    if time.size == 0 or voltage.size == 0:
        raise FrequencyError("time and voltage must not be empty")
    if time.size != voltage.size:
        raise FrequencyError(
            f"time has {time.size} samples but voltage has {voltage.size}")
    if time.size < 2:
        raise FrequencyError("a waveform needs at least two samples")

    # Check values
    if not np.all(np.isfinite(time)):
        raise FrequencyError("time contains NaN or infinite values")
    if not np.all(np.isfinite(voltage)):
        raise FrequencyError("voltage contains NaN or infinite values")
    if not np.isfinite(threshold):
        raise FrequencyError(f"threshold must be finite, got {threshold!r}")
    steps = np.diff(time)
    if np.any(steps <= 0.0):
        index = int(np.argmax(steps <= 0.0))
        raise FrequencyError(
            f"time must increase strictly, but sample {index + 1} "
            f"({time[index + 1]!r}) follows {time[index]!r}")
    return time, voltage


def crossing_times(time, voltage, threshold, edge="rising"):
    """Return the interpolated times at which voltage crosses threshold.

    A rising crossing goes from below the threshold to at or above it, and a
    falling crossing the reverse, so a sample exactly on the threshold is
    counted once.
    """
    if edge not in EDGES:
        raise FrequencyError(f"edge must be one of {EDGES}, got {edge!r}")
    time, voltage = _check_waveform(time, voltage, float(threshold))

    # Find sample pairs that straddle the threshold
    above = voltage >= threshold
    if edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate linearly between the pair
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measure_frequency(time, voltage, threshold, edge="rising", minimum_periods=1):
    """Return the mean frequency over whole periods and the mean half period.

    The frequency uses the crossings of the chosen edge only. The half period
    uses both edges, but spans an even number of half periods so that an
    unequal duty cycle does not bias it.
    """
    if int(minimum_periods) != minimum_periods or minimum_periods < 1:
        raise FrequencyError(
            f"minimum_periods must be a positive integer, got {minimum_periods!r}")

    # Collect crossings of the chosen edge
    chosen = crossing_times(time, voltage, threshold, edge)
    periods = chosen.size - 1
    if periods < minimum_periods:
        raise FrequencyError(
            f"found {chosen.size} {edge} crossings of {threshold} V, "
            f"which give {max(periods, 0)} whole periods, "
            f"and at least {minimum_periods} are needed")
    frequency = periods / (chosen[-1] - chosen[0])

    # Merge both edges
    other = crossing_times(time, voltage, threshold,
                           "falling" if edge == "rising" else "rising")
    both = np.sort(np.concatenate([chosen, other]))
    half_periods = both.size - 1
    if half_periods % 2:
        half_periods -= 1
    half_period = (both[half_periods] - both[0]) / half_periods

    return FrequencyMeasurement(
        frequency_hz=float(frequency),
        half_period_s=float(half_period),
        period_count=int(periods),
        half_period_count=int(half_periods),
        first_crossing_s=float(chosen[0]),
        last_crossing_s=float(chosen[-1]),
    )
