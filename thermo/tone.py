"""Temperature tone recovery."""

import cmath
import functools
import math
import numbers
import time
from dataclasses import dataclass, field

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

# Dither sequence of the logic, a 16-bit Galois LFSR stepped 8 times a window
LFSR_SEED = 0xACE1
LFSR_TAPS = 0xB400
LFSR_STEPS_PER_WINDOW = 8
LFSR_PERIOD_WINDOWS = 65535
DITHER_LEVELS = 256
DITHER_MAX = DITHER_LEVELS - 1

# Numbers of the windows with the dither off, from reset
DITHER_OFF = (127, 128)

# Sweep of the tone rows
SWEEP_TONE_PHASES_DEG = tuple(11.25 * step for step in range(9))
SWEEP_FRACTIONS = tuple(step / 20 for step in range(20))
SWEEP_START_PHASES = (0.125, 0.375)
SWEEP_SEEDS = (1, 2, 3, 4)

# Design targets of the tone rows, worst case and rms over the cases
TARGET_WORST_AMPLITUDE_PERCENT = 4.0
TARGET_WORST_PHASE_DEG = 2.4
TARGET_RMS = {400.0: (0.3, 0.2), 12000.0: (1.2, 0.7)}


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


@functools.lru_cache(maxsize=1)
def _lfsr_period():
    # Tabulate eight steps of the low byte
    # The high byte shifts down without feedback in eight steps, so eight
    # steps of the state are its high byte XOR eight steps of its low byte.
    table = []
    for low in range(256):
        state = low
        for _ in range(LFSR_STEPS_PER_WINDOW):
            lsb = state & 1
            state >>= 1
            if lsb:
                state ^= LFSR_TAPS
        table.append(state)

    # Run one period
    state = LFSR_SEED
    numbers_of_windows = []
    for _ in range(LFSR_PERIOD_WINDOWS):
        state = (state >> 8) ^ table[state & 0xFF]
        numbers_of_windows.append(state & DITHER_MAX)
    if state != LFSR_SEED:
        raise ToneError(f"the LFSR did not return to {LFSR_SEED:#06x} after "
                        f"{LFSR_PERIOD_WINDOWS} windows")
    period = np.array(numbers_of_windows, dtype=np.int64)
    period.setflags(write=False)
    return period


def lfsr_dither(windows, start_window=0):
    """Return the dither numbers d of the logic for windows from start_window.

    Window 0 is the first window after reset. Its number is the low byte of
    the LFSR's state after eight steps from 0xACE1. The sequence repeats every
    65535 windows.
    """
    windows = _whole(windows, "windows")
    start_window = _whole(start_window, "start_window", minimum=0)
    index = np.arange(start_window, start_window + windows)
    return np.take(_lfsr_period(), index, mode="wrap")


def dither_sequence(windows, start_window=0, enabled=True, levels=DITHER_LEVELS):
    """Return the dither number of each window, with the dither on or off.

    With the dither on, d is the LFSR's number reduced to its low bits when
    levels is below 256, which models a coarser dither of that many levels.
    With it off, the logic alternates 127 and 128 from reset.
    """
    windows = _whole(windows, "windows")
    start_window = _whole(start_window, "start_window", minimum=0)
    levels = _levels(levels)
    if not isinstance(enabled, (bool, np.bool_)):
        raise ToneError(f"enabled must be True or False, got {enabled!r}")
    if not enabled:
        index = np.arange(start_window, start_window + windows)
        return np.where(index % 2 == 0, DITHER_OFF[0], DITHER_OFF[1]).astype(np.int64)
    return lfsr_dither(windows, start_window) & (levels - 1)


def _levels(value):
    levels = _whole(value, "levels", minimum=2)
    if levels > DITHER_LEVELS or levels & (levels - 1):
        raise ToneError(f"levels must be a power of two from 2 to {DITHER_LEVELS}, "
                        f"got {value!r}")
    return levels


def _dither(values, windows=None):
    try:
        values = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ToneError(f"dither must hold numbers: {error}") from None
    if values.dtype.kind not in "iuf":
        raise ToneError(f"dither must hold numbers, got {values.dtype}")
    if values.ndim != 1:
        raise ToneError(f"dither must have 1 dimension, got {values.ndim}")
    if values.size == 0:
        raise ToneError("dither must not be empty")
    if windows is not None and values.size != windows:
        raise ToneError(f"dither has {values.size} numbers but the record has "
                        f"{windows} windows")
    if values.dtype.kind == "f":
        if not np.all(np.isfinite(values)):
            raise ToneError("dither contains NaN or infinite values")
        if np.any(values != np.round(values)):
            raise ToneError("dither must hold whole numbers")
    if np.any((values < 0) | (values > DITHER_MAX)):
        raise ToneError(f"dither numbers must lie in 0 to {DITHER_MAX}")
    return values.astype(np.int64)


def _dither_phase(dither, step, switching_charge, windows):
    # Take no dither at all
    if dither is None:
        if step is not None:
            raise ToneError("step needs a dither sequence")
        if _number(switching_charge, "switching_charge") != 0.0:
            raise ToneError("switching_charge needs a dither sequence")
        return None

    # Add d step and the charge of a leg that switches
    dither = _dither(dither, windows)
    if step is None:
        raise ToneError("a dither sequence needs its step")
    step = _positive(step, "step")
    switching_charge = _number(switching_charge, "switching_charge")
    return dither * step + switching_charge * (dither > 0)


def edge_phases(mean_count, deviation, start_phase=0.0, jitter_rms=0.0, seed=None, *,
                dither=None, step=None, switching_charge=0.0):
    """Return the oscillator phase in half periods at every window edge.

    deviation holds the fractional frequency deviation as one mean per window,
    or as a two-dimensional array of midpoint samples, one row per window, that
    is averaged row by row. Window k then advances the phase by
    mean_count (1 + deviation_k). With a dither, one number d_k a window, the
    window gains d_k step half periods more, and switching_charge more when
    d_k is not zero. Jitter adds a random walk with independent Gaussian steps
    of jitter_rms half periods at each window's end. The result has one edge
    more than there are windows and starts at start_phase.
    """
    mean_count = _positive(mean_count, "mean_count")
    deviation = _series(deviation, "deviation", dimensions=(1, 2))
    start_phase = _start_phase(start_phase)
    jitter_rms = _not_negative(jitter_rms, "jitter_rms")
    extra = _dither_phase(dither, step, switching_charge, deviation.shape[0])

    # Average the samples of each window
    if deviation.ndim == 2:
        deviation = deviation.mean(axis=1)
    if np.any(deviation <= -1.0):
        raise ToneError("a deviation of -1 or less stops the oscillator")
    windows = deviation.size

    # Integrate the frequency, keeping the integer part exact
    excess = np.concatenate([[0.0], np.cumsum(deviation)])
    phase = start_phase + mean_count * np.arange(windows + 1) + mean_count * excess

    # Add the dither's phase
    if extra is not None:
        phase[1:] += np.cumsum(extra)

    # Add the jitter's random walk
    if jitter_rms > 0.0:
        if seed is None:
            raise ToneError("jitter needs a seed")
        steps = _generator(seed).normal(0.0, jitter_rms, windows)
        phase[1:] += np.cumsum(steps)
    return phase


def window_counts(mean_count, deviation, start_phase=0.0, jitter_rms=0.0, seed=None, *,
                  dither=None, step=None, switching_charge=0.0):
    """Return the half periods counted in each window, the phase carried.

    The count of window k is floor(phase at its end) - floor(phase at its
    start), so the counts sum to the whole half periods of the record. The
    arguments are those of edge_phases.
    """
    phase = edge_phases(mean_count, deviation, start_phase, jitter_rms, seed,
                        dither=dither, step=step, switching_charge=switching_charge)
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
    This sweep has no dither. The tone rows take dither_sweep, which sets no
    fraction apart.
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


@dataclass(frozen=True)
class DitheredDemodulation:
    """Tone recovered from dithered counts, with the fitted dither terms.

    amplitude is the tone's peak in kelvin and phase_rad its phase, both after
    the window response. mean_count is the fitted count with d = 0, step the
    fitted half periods per dither number and switching_charge the fitted
    half periods of a window whose d is not zero. switching_charge is NaN when
    the record can't tell it apart from the mean or the step.
    """

    amplitude: float
    phase_rad: float
    mean_count: float
    step: float
    switching_charge: float


@dataclass(frozen=True)
class SweepCase:
    """One case of the dither sweep."""

    tone_hz: float
    tone_phase_deg: float
    fraction: float
    mean_count: float
    start_phase: float
    seed: int
    start_window: int
    amplitude_error_percent: float
    phase_error_deg: float
    fitted_step: float


@dataclass(frozen=True)
class ToneWorst:
    """Worst and rms errors of one tone over the dither sweep.

    The error arrays run over tone phase, fraction, start phase and seed, in
    the order of the sweep's arguments.
    """

    tone_hz: float
    cases: int
    worst_amplitude_percent: float
    worst_phase_deg: float
    rms_amplitude_percent: float
    rms_phase_deg: float
    worst_amplitude_case: SweepCase
    worst_phase_case: SweepCase
    misses: int
    fitted_step_min: float
    fitted_step_max: float
    amplitude_errors_percent: np.ndarray = field(compare=False, repr=False)
    phase_errors_deg: np.ndarray = field(compare=False, repr=False)

    @property
    def within_limits(self):
        """Whether the worst case meets the specification."""
        return (self.worst_amplitude_percent <= AMPLITUDE_LIMIT_PERCENT
                and self.worst_phase_deg <= PHASE_LIMIT_DEG)

    @property
    def meets_target(self):
        """Whether the worst case and the rms meet the design target."""
        rms_amplitude, rms_phase = TARGET_RMS.get(self.tone_hz, (math.inf, math.inf))
        return (self.worst_amplitude_percent <= TARGET_WORST_AMPLITUDE_PERCENT
                and self.worst_phase_deg <= TARGET_WORST_PHASE_DEG
                and self.rms_amplitude_percent <= rms_amplitude
                and self.rms_phase_deg <= rms_phase)


@dataclass(frozen=True)
class DitherSweep:
    """Dither sweep at one temperature of one corner, one ToneWorst a tone."""

    mean_count: float
    whole_count: int
    counts_per_kelvin: float
    step: float
    jitter_rms: float
    dither: bool
    levels: int
    switching_charge: float
    cases: int
    tones: tuple
    cpu_s: float

    def tone(self, tone_hz):
        """Return the ToneWorst of one tone."""
        for result in self.tones:
            if result.tone_hz == tone_hz:
                return result
        raise ToneError(f"the sweep holds no tone at {tone_hz!r} Hz")

    @property
    def within_limits(self):
        """Whether every tone's worst case meets the specification."""
        return all(result.within_limits for result in self.tones)


def _dithered_design(dither, tone_hz, sample_rate_hz):
    """Return Q and R of the fit's columns, and whether it fits the charge."""
    windows = dither.size
    angle = 2.0 * np.pi * tone_hz * (np.arange(windows) + 1.0) / sample_rate_hz
    switched = dither > 0

    # Fit the charge only where the record tells it apart
    # With no zero, or with a single number besides zero, the switched
    # windows are the mean or the step column over again.
    charged = bool(switched.any() and not switched.all()
                   and np.unique(dither[switched]).size > 1)
    columns = [np.ones(windows), dither.astype(float)]
    if charged:
        columns.append(switched.astype(float))
    columns += [np.cos(angle), np.sin(angle)]
    design = np.column_stack(columns)

    # Factor the columns
    q, r = np.linalg.qr(design)
    diagonal = np.abs(np.diag(r))
    if diagonal.min() <= 1e-9 * diagonal.max():
        raise ToneError("the dither must take at least two numbers, and the record "
                        "must tell the tone from the dither")
    return q, r, charged


def _tone_phasor(coefficients, counts_per_kelvin, tone_hz, window_s):
    # Divide by the slope and the window's response
    phasor = (coefficients[-2] - 1j * coefficients[-1]) / counts_per_kelvin
    return phasor / window_response(tone_hz, window_s)


def demodulate_dithered(counts, dither, counts_per_kelvin, tone_hz, window_s=WINDOW_S):
    """Return the tone in dithered counts, with the dither's step fitted.

    The counts of consecutive windows, window k stamped at (k + 1) Tw, are
    fitted by least squares as mean + step d_k + charge (d_k > 0) +
    Re(c exp(j 2 pi f t)), with the step, the charge, the mean and the tone
    free. The phasor c is then divided by counts_per_kelvin and by
    window_response. The charge term drops out where the record can't tell
    it apart, with the dither off for example.
    """
    counts = _series(counts, "counts")
    dither = _dither(dither, counts.size)
    counts_per_kelvin = _positive(counts_per_kelvin, "counts_per_kelvin")
    window_s = _positive(window_s, "window_s")
    tone_hz = _tone(tone_hz, 1.0 / window_s)
    if counts.size < 8 or counts.size * window_s * tone_hz < 1.0:
        raise ToneError("the record must span at least one tone period")

    # Fit the record
    q, r, charged = _dithered_design(dither, tone_hz, 1.0 / window_s)
    coefficients = np.linalg.solve(r, np.einsum("wc,w->c", q, counts))
    phasor = _tone_phasor(coefficients, counts_per_kelvin, tone_hz, window_s)
    return DitheredDemodulation(
        amplitude=float(abs(phasor)),
        phase_rad=float(cmath.phase(phasor)),
        mean_count=float(coefficients[0]),
        step=float(coefficients[1]),
        switching_charge=float(coefficients[2]) if charged else math.nan,
    )


def _seeds(values):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
        raise ToneError(f"seeds must be a sequence of integers, got {values!r}")
    seeds = [_whole(seed, "seed", minimum=0) for seed in values]
    if not seeds:
        raise ToneError("seeds must not be empty")
    return tuple(seeds)


def dither_sweep(mean_count, counts_per_kelvin, step, jitter_rms=0.0, dither=True, *,
                 tones_hz=TONES_HZ, tone_phases_deg=SWEEP_TONE_PHASES_DEG,
                 fractions=SWEEP_FRACTIONS, start_phases=SWEEP_START_PHASES,
                 seeds=SWEEP_SEEDS, levels=DITHER_LEVELS, switching_charge=0.0,
                 tone_rms_c=TONE_RMS_C, windows=RECORD_WINDOWS, window_s=WINDOW_S,
                 progress=None):
    """Recover each tone through the dithered counter over the tone rows' sweep.

    The cases run over the tone phases, the fractions added to the whole part
    of mean_count, the start phases and the seeds. A seed draws the window of
    the LFSR's period at which the record starts and then the jitter's walk,
    which all cases of that seed share. The swept count is that of a window
    with the number 127 (levels / 2 - 1 for a coarser dither), half a step
    below the mean count, or with the dither off the mean of 127 and 128.
    Only the whole part of mean_count is used. With the dither off, the
    logic's 127 and 128 are still subtracted with the fitted step. progress,
    if given, is called with a line of text after each tone and seed.
    """
    cpu_start = time.process_time()
    mean_count = _positive(mean_count, "mean_count")
    whole_count = math.floor(mean_count)
    if whole_count < 1:
        raise ToneError(f"mean_count must be at least 1, got {mean_count!r}")
    counts_per_kelvin = _positive(counts_per_kelvin, "counts_per_kelvin")
    step = _positive(step, "step")
    jitter_rms = _not_negative(jitter_rms, "jitter_rms")
    if not isinstance(dither, (bool, np.bool_)):
        raise ToneError(f"dither must be True or False, got {dither!r}")
    dither = bool(dither)
    levels = _levels(levels)
    switching_charge = _number(switching_charge, "switching_charge")
    tone_rms_c = _positive(tone_rms_c, "tone_rms_c")
    windows = _whole(windows, "windows", minimum=8)
    window_s = _positive(window_s, "window_s")
    tones_hz = [_tone(tone_hz, 1.0 / window_s) for tone_hz in _series(tones_hz, "tones_hz")]
    tone_phases_deg = _series(tone_phases_deg, "tone_phases_deg")
    fractions = _series(fractions, "fractions")
    if np.any((fractions < 0.0) | (fractions >= 1.0)):
        raise ToneError("fractions must lie in [0, 1)")
    start_phases = _series(start_phases, "start_phases")
    if np.any((start_phases < 0.0) | (start_phases >= 1.0)):
        raise ToneError("start_phases must lie in [0, 1)")
    seeds = _seeds(seeds)
    if progress is not None and not callable(progress):
        raise ToneError("progress must be callable")
    if min(tones_hz) * windows * window_s < 1.0:
        raise ToneError("the record must span at least one tone period")

    # Take the reference number of the dither
    # The residues lock where the count without the dither lies on the step's
    # lattice, so with the dither on the count of a window whose number sits
    # just below the middle (127) lies on the sweep's grid, half a step below
    # the mean count. With the dither off, 127 and 128 lock where their mean
    # count does, so that lies on the grid.
    if dither:
        reference_number = levels // 2 - 1
    else:
        reference_number = (DITHER_OFF[0] + DITHER_OFF[1]) / 2.0
    reference = reference_number * step + switching_charge * (reference_number > 0)

    # Draw each seed's start in the LFSR's period and its jitter
    edges = np.arange(1, windows + 1, dtype=float)
    records = []
    for seed in seeds:
        generator = np.random.default_rng(seed)
        start_window = int(generator.integers(LFSR_PERIOD_WINDOWS))
        walk = np.zeros(windows)
        if jitter_rms > 0.0:
            walk = np.cumsum(generator.normal(0.0, jitter_rms, windows))
        dither_numbers = dither_sequence(windows, start_window, dither, levels)
        extra = dither_numbers * step + switching_charge * (dither_numbers > 0)

        # Set the count of a reference window on the grid
        drift = np.cumsum(extra - reference) + walk
        records.append((seed, start_window, dither_numbers, drift))

    # Shape every case as tone phase, fraction, start phase
    amplitude = math.sqrt(2.0) * tone_rms_c
    ramp = edges[:, None, None, None] * fractions[None, None, :, None]
    starts = start_phases[None, None, None, :]
    shape = (tone_phases_deg.size, fractions.size, start_phases.size)

    results = []
    for tone_hz in tones_hz:
        # Integrate the tone of each phase
        tone_means = np.column_stack([
            window_mean_tone(amplitude, tone_hz, math.radians(phase), windows, window_s)
            for phase in tone_phases_deg])
        tone_phase = counts_per_kelvin * np.cumsum(tone_means, axis=0)

        amplitude_errors = np.empty(shape + (len(seeds),))
        phase_errors = np.empty(shape + (len(seeds),))
        fitted_steps = np.empty(shape + (len(seeds),))
        for index, (seed, start_window, dither_numbers, drift) in enumerate(records):
            # Count every case of the seed, the whole part set aside
            phase = (tone_phase + drift[:, None])[:, :, None, None] + ramp + starts
            np.floor(phase, out=phase)
            counts = np.diff(phase, axis=0, prepend=0.0).reshape(windows, -1)
            del phase

            # Fit all records at once
            # einsum keeps the projection on one core, where a threaded BLAS
            # would spend several times the CPU on so thin a product.
            q, r, _ = _dithered_design(dither_numbers, tone_hz, 1.0 / window_s)
            coefficients = np.linalg.solve(r, np.einsum("wc,wk->ck", q, counts))
            phasor = _tone_phasor(coefficients, counts_per_kelvin, tone_hz, window_s)
            amplitude_errors[..., index] = (
                100.0 * (np.abs(phasor) / amplitude - 1.0)).reshape(shape)
            phase_errors[..., index] = _wrap_deg(
                np.degrees(np.angle(phasor)).reshape(shape)
                - tone_phases_deg[:, None, None])
            fitted_steps[..., index] = coefficients[1].reshape(shape)
            if progress is not None:
                progress(f"{tone_hz:g} Hz, seed {seed} from LFSR window {start_window}: "
                         f"{counts.shape[1]} records, worst "
                         f"{np.max(np.abs(amplitude_errors[..., index])):.2f} % and "
                         f"{np.max(np.abs(phase_errors[..., index])):.2f} deg")
            del counts
        results.append(_tone_worst(
            tone_hz, amplitude_errors, phase_errors, fitted_steps, whole_count,
            tone_phases_deg, fractions, start_phases, records))

    return DitherSweep(
        mean_count=mean_count, whole_count=whole_count,
        counts_per_kelvin=counts_per_kelvin, step=step, jitter_rms=jitter_rms,
        dither=dither, levels=levels, switching_charge=switching_charge,
        cases=sum(result.cases for result in results), tones=tuple(results),
        cpu_s=time.process_time() - cpu_start)


def _tone_worst(tone_hz, amplitude_errors, phase_errors, fitted_steps, whole_count,
                tone_phases_deg, fractions, start_phases, records):
    """Reduce one tone's errors to the worst cases and the rms."""

    def case(flat_index):
        phase, fraction, start, seed = np.unravel_index(flat_index, amplitude_errors.shape)
        return SweepCase(
            tone_hz=float(tone_hz),
            tone_phase_deg=float(tone_phases_deg[phase]),
            fraction=float(fractions[fraction]),
            mean_count=whole_count + float(fractions[fraction]),
            start_phase=float(start_phases[start]),
            seed=records[seed][0],
            start_window=records[seed][1],
            amplitude_error_percent=float(amplitude_errors[phase, fraction, start, seed]),
            phase_error_deg=float(phase_errors[phase, fraction, start, seed]),
            fitted_step=float(fitted_steps[phase, fraction, start, seed]),
        )

    # Count the cases outside the limits
    misses = int(np.count_nonzero((np.abs(amplitude_errors) > AMPLITUDE_LIMIT_PERCENT)
                                  | (np.abs(phase_errors) > PHASE_LIMIT_DEG)))
    amplitude_errors.setflags(write=False)
    phase_errors.setflags(write=False)
    return ToneWorst(
        tone_hz=float(tone_hz),
        cases=int(amplitude_errors.size),
        worst_amplitude_percent=float(np.max(np.abs(amplitude_errors))),
        worst_phase_deg=float(np.max(np.abs(phase_errors))),
        rms_amplitude_percent=float(np.sqrt(np.mean(amplitude_errors ** 2))),
        rms_phase_deg=float(np.sqrt(np.mean(phase_errors ** 2))),
        worst_amplitude_case=case(int(np.argmax(np.abs(amplitude_errors)))),
        worst_phase_case=case(int(np.argmax(np.abs(phase_errors)))),
        misses=misses,
        fitted_step_min=float(np.min(fitted_steps)),
        fitted_step_max=float(np.max(fitted_steps)),
        amplitude_errors_percent=amplitude_errors,
        phase_errors_deg=phase_errors,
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
