"""Temperature tone recovery."""

import cmath
import math
import numbers
from dataclasses import dataclass

import numpy as np

from thermo.trim import NORMAL_WINDOW_S

WINDOW_S = NORMAL_WINDOW_S
SAMPLE_RATE_HZ = 1.0 / NORMAL_WINDOW_S
RECORD_WINDOWS = 9600

TONE_RMS_C = 0.32
TONES_HZ = (400.0, 12000.0)
SHUNT_COEFFICIENT_PER_C = 1250e-6

# Limits of the tone rows in the specification
AMPLITUDE_LIMIT_PERCENT = 5.0
PHASE_LIMIT_DEG = 3.0

# Fractional count offsets of the sweep, the first being the exact integer
OFFSETS = tuple(step / 10 for step in range(10))

# Start phases that keep clear of a half-period edge on a window edge
START_PHASES = (0.125, 0.375, 0.625, 0.875)

# Longest repeat of a count sequence that a case looks for
REPEAT_SEARCH_WINDOWS = 1000

# Uniform time steps may differ by this share of the step
TIME_STEP_TOLERANCE = 1e-6


class ToneError(ValueError):
    """Raised on an input that tone recovery can't use."""


@dataclass(frozen=True)
class Demodulation:
    """Tone amplitude (peak), phase and the record's mean."""

    amplitude: float
    phase_rad: float
    offset: float


@dataclass(frozen=True)
class ToneRecovery:
    """One tone recovered from counts, against the injected tone."""

    tone_hz: float
    mean_count: float
    counts_per_kelvin: float
    start_phase: float
    jitter_rms: float
    injected_amplitude_c: float
    injected_phase_deg: float
    amplitude_c: float
    phase_deg: float
    amplitude_error_percent: float
    phase_error_deg: float
    count_min: int
    count_max: int
    repeat_windows: int


@dataclass(frozen=True)
class ToneCase:
    """One case of the sweep."""

    tone_hz: float
    offset: float
    mean_count: float
    start_phase: float
    exact_integer: bool
    amplitude_error_percent: float
    phase_error_deg: float
    repeat_windows: int

    @property
    def within_limits(self):
        return (abs(self.amplitude_error_percent) <= AMPLITUDE_LIMIT_PERCENT
                and abs(self.phase_error_deg) <= PHASE_LIMIT_DEG)


@dataclass(frozen=True)
class ToneSweep:
    """Worst errors of the sweep, with exact-integer counts kept apart.

    worst_amplitude_percent and worst_phase_deg cover every case whose mean
    count is not an exact integer. The exact-integer cases and their worst
    figures are given separately, for the caller to list as a known limit.
    """

    cases: tuple
    worst_amplitude_percent: float
    worst_phase_deg: float
    exact_integer_cases: tuple
    exact_integer_worst_amplitude_percent: float
    exact_integer_worst_phase_deg: float

    @property
    def misses(self):
        """Cases outside the limits, exact-integer ones included."""
        return tuple(case for case in self.cases if not case.within_limits)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ToneError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ToneError(f"{name} must be finite, got {value!r}")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0.0:
        raise ToneError(f"{name} must be positive, got {value!r}")
    return value


def _not_negative(value, name):
    value = _number(value, name)
    if value < 0.0:
        raise ToneError(f"{name} must not be negative, got {value!r}")
    return value


def _start_phase(value):
    value = _number(value, "start_phase")
    if not 0.0 <= value < 1.0:
        raise ToneError(f"start_phase must lie in [0, 1), got {value!r}")
    return value


def _whole(value, name, minimum=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ToneError(f"{name} must be an integer, got {value!r}")
    if int(value) < minimum:
        raise ToneError(f"{name} must be at least {minimum}, got {value!r}")
    return int(value)


def _series(values, name, dimensions=(1,)):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ToneError(f"{name} must hold numbers: {error}") from None
    if values.ndim not in dimensions:
        raise ToneError(f"{name} must have {' or '.join(map(str, dimensions))} "
                        f"dimensions, got {values.ndim}")
    if values.size == 0:
        raise ToneError(f"{name} must not be empty")
    if not np.all(np.isfinite(values)):
        raise ToneError(f"{name} contains NaN or infinite values")
    return values


def _generator(seed):
    if isinstance(seed, np.random.Generator):
        return seed
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or seed < 0:
        raise ToneError(f"seed must be a non-negative integer, got {seed!r}")
    return np.random.default_rng(int(seed))


def _tone(tone_hz, sample_rate_hz, name="tone_hz"):
    tone_hz = _positive(tone_hz, name)
    if tone_hz >= sample_rate_hz / 2.0:
        raise ToneError(
            f"{name} {tone_hz!r} lies at or above half the sample rate, "
            f"{sample_rate_hz / 2.0!r} Hz")
    return tone_hz


def _wrap_deg(angle_deg):
    return (angle_deg + 180.0) % 360.0 - 180.0


def window_mean_tone(amplitude, tone_hz, phase_rad, windows, window_s=WINDOW_S):
    """Return the mean of a cos(2 pi f t + phase) over each window.

    Window k spans k Tw to (k + 1) Tw, so its mean is
    a sinc(pi f Tw) cos(2 pi f (k + 1/2) Tw + phase), integrated exactly.
    """
    amplitude = _number(amplitude, "amplitude")
    window_s = _positive(window_s, "window_s")
    tone_hz = _tone(tone_hz, 1.0 / window_s)
    phase_rad = _number(phase_rad, "phase_rad")
    windows = _whole(windows, "windows")

    # Take each window's centre
    centre = (np.arange(windows) + 0.5) * window_s
    return amplitude * np.sinc(tone_hz * window_s) * np.cos(
        2.0 * np.pi * tone_hz * centre + phase_rad)


def edge_phases(mean_count, deviation, start_phase=0.0, jitter_rms=0.0, seed=None):
    """Return the oscillator phase in half periods at every window edge.

    deviation holds the fractional frequency deviation as one mean per window,
    or as a two-dimensional array of midpoint samples, one row per window, that
    is averaged row by row. Window k then advances the phase by
    mean_count (1 + deviation_k). Jitter adds a random walk with independent
    Gaussian steps of jitter_rms half periods at each window's end. The result
    has one edge more than there are windows and starts at start_phase.
    """
    mean_count = _positive(mean_count, "mean_count")
    deviation = _series(deviation, "deviation", dimensions=(1, 2))
    start_phase = _start_phase(start_phase)
    jitter_rms = _not_negative(jitter_rms, "jitter_rms")

    # Average the samples of each window
    if deviation.ndim == 2:
        deviation = deviation.mean(axis=1)
    if np.any(deviation <= -1.0):
        raise ToneError("a deviation of -1 or less stops the oscillator")
    windows = deviation.size

    # Integrate the frequency, keeping the integer part exact
    excess = np.concatenate([[0.0], np.cumsum(deviation)])
    phase = start_phase + mean_count * np.arange(windows + 1) + mean_count * excess

    # Add the jitter's random walk
    if jitter_rms > 0.0:
        if seed is None:
            raise ToneError("jitter needs a seed")
        steps = _generator(seed).normal(0.0, jitter_rms, windows)
        phase[1:] += np.cumsum(steps)
    return phase


def window_counts(mean_count, deviation, start_phase=0.0, jitter_rms=0.0, seed=None):
    """Return the half periods counted in each window, the phase carried.

    The count of window k is floor(phase at its end) - floor(phase at its
    start), so the counts sum to the whole half periods of the record. The
    arguments are those of edge_phases.
    """
    phase = edge_phases(mean_count, deviation, start_phase, jitter_rms, seed)
    return np.diff(np.floor(phase)).astype(np.int64)


def window_response(frequency_hz, window_s):
    """Return the response of a window average stamped at the window's end.

    It is sinc(pi f Tw) exp(-j pi f Tw), a gain and half a window of delay.
    The sample rate is taken as 1 / Tw, so f must lie below 1 / (2 Tw).
    """
    window_s = _positive(window_s, "window_s")
    frequency_hz = _tone(frequency_hz, 1.0 / window_s, "frequency_hz")
    angle = math.pi * frequency_hz * window_s
    return complex(math.sin(angle) / angle * cmath.exp(-1j * angle))


def _record_times(count, sample_rate_hz, times_s):
    step = 1.0 / sample_rate_hz
    if times_s is None:
        return (np.arange(count) + 1.0) * step
    times_s = _series(times_s, "times_s")
    if times_s.size != count:
        raise ToneError(f"times_s has {times_s.size} values but samples has {count}")

    # Check the time steps
    steps = np.diff(times_s)
    if np.any(steps <= 0.0):
        index = int(np.argmax(steps <= 0.0))
        raise ToneError(f"times_s must increase strictly, but value {index + 1} "
                        f"({times_s[index + 1]!r}) follows {times_s[index]!r}")
    if np.any(np.abs(steps - step) > TIME_STEP_TOLERANCE * step):
        raise ToneError(f"times_s is not uniform at 1 / sample_rate_hz = {step!r} s")
    return times_s


def tone_phasor(samples, sample_rate_hz, tone_hz, times_s=None):
    """Return the complex amplitude c and the mean of a tone in a record.

    The record is fitted by least squares as mean + Re(c exp(j 2 pi f t)) over
    all its samples, a rectangular window. On a whole number of tone cycles
    this equals the record's DFT at the tone, and it stays unbiased on a pure
    tone otherwise. Without times_s, sample k is taken at (k + 1) / fs.
    """
    samples = _series(samples, "samples")
    sample_rate_hz = _positive(sample_rate_hz, "sample_rate_hz")
    tone_hz = _tone(tone_hz, sample_rate_hz)
    times_s = _record_times(samples.size, sample_rate_hz, times_s)
    if samples.size < 3 or (times_s[-1] - times_s[0]) * tone_hz < 1.0:
        raise ToneError("the record must span at least one tone period")

    # Fit the mean, cosine and sine
    angle = 2.0 * np.pi * tone_hz * times_s
    design = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
    (mean, cosine, sine), _, _, _ = np.linalg.lstsq(design, samples, rcond=None)
    return complex(cosine, -sine), float(mean)


def demodulate(samples, sample_rate_hz, tone_hz, window_s, times_s=None):
    """Return the amplitude (peak) and phase of a tone in window-averaged samples.

    The phasor of tone_phasor is divided by window_response, which removes the
    sinc gain and advances the half window of delay. With window_s None the
    samples are taken as instants and nothing is divided out.
    """
    phasor, mean = tone_phasor(samples, sample_rate_hz, tone_hz, times_s)
    if window_s is not None:
        phasor /= window_response(tone_hz, window_s)
    return Demodulation(amplitude=abs(phasor), phase_rad=cmath.phase(phasor),
                        offset=mean)


def repeat_windows(counts, longest=REPEAT_SEARCH_WINDOWS):
    """Return the shortest period after which counts repeat, or 0 if none."""
    counts = np.asarray(counts)
    longest = _whole(longest, "longest")
    for period in range(1, min(longest, counts.size // 2) + 1):
        if np.array_equal(counts[period:], counts[:-period]):
            return period
    return 0


def recover_tone(mean_count, counts_per_kelvin, tone_hz, tone_rms_c=TONE_RMS_C,
                 tone_phase_deg=0.0, start_phase=START_PHASES[0], jitter_rms=0.0,
                 seed=None, windows=RECORD_WINDOWS, window_s=WINDOW_S):
    """Recover a temperature tone through the counter.

    The tone T = sqrt(2) rms cos(2 pi f t + phase) on the mean temperature moves
    the count by counts_per_kelvin per kelvin. The counts, phase carried and
    with optional seeded jitter, are read back as (count - mean_count) /
    counts_per_kelvin and demodulated. The errors are against the injected tone.
    """
    mean_count = _positive(mean_count, "mean_count")
    counts_per_kelvin = _positive(counts_per_kelvin, "counts_per_kelvin")
    window_s = _positive(window_s, "window_s")
    tone_hz = _tone(tone_hz, 1.0 / window_s)
    tone_rms_c = _positive(tone_rms_c, "tone_rms_c")
    tone_phase_deg = _number(tone_phase_deg, "tone_phase_deg")
    windows = _whole(windows, "windows")

    # Inject the tone as window means
    amplitude = math.sqrt(2.0) * tone_rms_c
    temperature = window_mean_tone(amplitude, tone_hz, math.radians(tone_phase_deg),
                                   windows, window_s)
    deviation = counts_per_kelvin * temperature / mean_count

    # Count and read back
    counts = window_counts(mean_count, deviation, start_phase, jitter_rms, seed)
    reading = (counts - mean_count) / counts_per_kelvin

    # Demodulate
    result = demodulate(reading, 1.0 / window_s, tone_hz, window_s)
    phase_deg = math.degrees(result.phase_rad)
    return ToneRecovery(
        tone_hz=tone_hz,
        mean_count=mean_count,
        counts_per_kelvin=counts_per_kelvin,
        start_phase=float(start_phase),
        jitter_rms=float(jitter_rms),
        injected_amplitude_c=amplitude,
        injected_phase_deg=tone_phase_deg,
        amplitude_c=result.amplitude,
        phase_deg=phase_deg,
        amplitude_error_percent=100.0 * (result.amplitude / amplitude - 1.0),
        phase_error_deg=_wrap_deg(phase_deg - tone_phase_deg),
        count_min=int(counts.min()),
        count_max=int(counts.max()),
        repeat_windows=repeat_windows(counts),
    )


def tone_sweep(counts_per_kelvin, whole_count=500, offsets=OFFSETS, tones_hz=TONES_HZ,
               start_phases=START_PHASES, jitter_rms=0.0, seed=None,
               tone_rms_c=TONE_RMS_C, tone_phase_deg=0.0, windows=RECORD_WINDOWS,
               window_s=WINDOW_S):
    """Recover each tone at whole_count plus each offset and each start phase.

    An offset of 0 gives an exact-integer count. Its cases are kept apart,
    since a tone at fs/4 then repeats every 4 windows and locks the quantizer.
    An integer seed gives every jittered case its own generator with that seed.
    """
    whole_count = _whole(whole_count, "whole_count")
    offsets = _series(offsets, "offsets")
    if np.any((offsets < 0.0) | (offsets >= 1.0)):
        raise ToneError("offsets must lie in [0, 1)")
    tones_hz = _series(tones_hz, "tones_hz")
    start_phases = _series(start_phases, "start_phases")

    # Run every case
    cases = []
    for tone_hz in tones_hz:
        for offset in offsets:
            for start_phase in start_phases:
                result = recover_tone(
                    whole_count + float(offset), counts_per_kelvin, float(tone_hz),
                    tone_rms_c, tone_phase_deg, float(start_phase), jitter_rms,
                    seed, windows, window_s)
                cases.append(ToneCase(
                    tone_hz=float(tone_hz),
                    offset=float(offset),
                    mean_count=result.mean_count,
                    start_phase=float(start_phase),
                    exact_integer=bool(offset == 0.0),
                    amplitude_error_percent=result.amplitude_error_percent,
                    phase_error_deg=result.phase_error_deg,
                    repeat_windows=result.repeat_windows,
                ))

    # Take the worst of each group
    def worst(group, name):
        return max((abs(getattr(case, name)) for case in group), default=float("nan"))

    regular = [case for case in cases if not case.exact_integer]
    exact = tuple(case for case in cases if case.exact_integer)
    return ToneSweep(
        cases=tuple(cases),
        worst_amplitude_percent=worst(regular, "amplitude_error_percent"),
        worst_phase_deg=worst(regular, "phase_error_deg"),
        exact_integer_cases=exact,
        exact_integer_worst_amplitude_percent=worst(exact, "amplitude_error_percent"),
        exact_integer_worst_phase_deg=worst(exact, "phase_error_deg"),
    )


def hd3_db(tone_rms_c, tc_per_c=SHUNT_COEFFICIENT_PER_C):
    """Return the shunt's third-harmonic distortion, 20 lg(tc T_rms), in dB."""
    tone_rms_c = _positive(tone_rms_c, "tone_rms_c")
    tc_per_c = _positive(tc_per_c, "tc_per_c")
    return 20.0 * math.log10(tc_per_c * tone_rms_c)


def cancellation_db(amplitude_error_percent, phase_error_deg):
    """Return how far cancelling with the recovered tone lowers HD3, in dB.

    It is -20 lg|1 - (1 + e) exp(j p)|, and infinite for a perfect tone.
    """
    error = _number(amplitude_error_percent, "amplitude_error_percent") / 100.0
    phase = math.radians(_number(phase_error_deg, "phase_error_deg"))
    if error < -1.0:
        raise ToneError(f"an amplitude error of {amplitude_error_percent!r} % "
                        "leaves no tone")
    residue = abs(1.0 - (1.0 + error) * cmath.exp(1j * phase))
    return math.inf if residue == 0.0 else -20.0 * math.log10(residue)


def residual_hd3_db(tone_rms_c, amplitude_error_percent, phase_error_deg,
                    tc_per_c=SHUNT_COEFFICIENT_PER_C):
    """Return HD3 left after cancellation, in dB."""
    return hd3_db(tone_rms_c, tc_per_c) - cancellation_db(amplitude_error_percent,
                                                          phase_error_deg)
