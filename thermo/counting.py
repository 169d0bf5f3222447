"""Half-period counting."""

import numpy as np


class CountingError(ValueError):
    """Raised when a waveform or an interval can't be counted."""


def _as_record(time, signal):
    if time is None or signal is None:
        raise CountingError("time and signal are both required")
    try:
        time = np.asarray(time, dtype=float)
        signal = np.asarray(signal, dtype=float)
    except (TypeError, ValueError) as error:
        raise CountingError(f"time and signal must be numbers: {error}") from error

    # Check shapes
    if time.ndim != 1 or signal.ndim != 1:
        raise CountingError("time and signal must be one-dimensional")
    if time.size != signal.size:
        raise CountingError(f"time has {time.size} samples but signal has {signal.size}")
    if time.size < 2:
        raise CountingError(f"a record needs at least two samples, not {time.size}")

    # Check values
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise CountingError("time and signal must be finite, with no NaN")
    if not np.all(np.diff(time) > 0):
        raise CountingError("time must increase strictly")
    return time, signal


def crossing_times(time, signal, threshold):
    """Return the times at which the signal crosses the threshold, in both directions.

    A sample equal to the threshold counts as below it, so a signal that only
    touches the threshold from below does not cross it.
    """
    time, signal = _as_record(time, signal)
    if threshold is None or not np.isfinite(threshold):
        raise CountingError(f"threshold must be a finite number, not {threshold}")

    # Find the sample pairs that straddle the threshold
    above = signal > threshold
    index = np.flatnonzero(above[1:] != above[:-1])

    # Interpolate each crossing
    before, after = signal[index], signal[index + 1]
    share = (threshold - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def count_crossings(time, signal, threshold, start, stop):
    """Count the threshold crossings later than start and no later than stop.

    Each crossing ends one half-period, so the result is the number of
    half-periods that end in the interval (start, stop].
    """
    time, signal = _as_record(time, signal)
    if start is None or stop is None or not np.isfinite(start) or not np.isfinite(stop):
        raise CountingError(f"start and stop must be finite numbers, not {start} and {stop}")
    if not start < stop:
        raise CountingError(f"start {start} must come before stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise CountingError(
            f"interval {start} to {stop} lies outside the record {time[0]} to {time[-1]}")

    crossings = crossing_times(time, signal, threshold)
    return int(np.count_nonzero((crossings > start) & (crossings <= stop)))
