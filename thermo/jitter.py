"""Oscillator jitter from noise spectra."""

import math
import numbers
from typing import NamedTuple

import numpy as np

from thermo.trim import NORMAL_WINDOW_S

WINDOW_S = NORMAL_WINDOW_S

# Grid for the window's response, uniform over its first lobes and logarithmic above
LOBE_POINTS = 16
UNIFORM_LOBES = 64
DECADE_POINTS = 1000


class JitterError(ValueError):
    """Raised on a spectrum or figure that the jitter estimate can't use."""


class Jitter(NamedTuple):
    """Accumulated phase jitter of one window, in half-periods rms."""

    window: float
    white_window: float


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise JitterError(f"{name} must be a number, got {value!r}") from None
    if not (math.isfinite(number) and number > 0.0):
        raise JitterError(f"{name} must be finite and positive, got {value!r}")
    return number


def _spectrum(frequencies_hz, density):
    try:
        frequencies = np.asarray(frequencies_hz, dtype=float)
        values = np.asarray(density, dtype=float)
    except (TypeError, ValueError):
        raise JitterError("the spectrum must hold numbers") from None
    if frequencies.ndim != 1 or frequencies.shape != values.shape or frequencies.size < 2:
        raise JitterError(f"the spectrum needs two equal rows of at least two points, got "
                          f"{frequencies.shape} frequencies and {values.shape} densities")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise JitterError("the spectrum holds a value that is not finite")
    if frequencies[0] <= 0.0 or np.any(np.diff(frequencies) <= 0.0):
        raise JitterError("the frequencies must be positive and rising")
    if np.any(values < 0.0):
        raise JitterError("a noise density is negative")
    return frequencies, values


def _density_at(frequencies, density, points):
    # Interpolate in log frequency, and hold the first value below the sweep
    return np.interp(np.log(np.maximum(points, frequencies[0])), np.log(frequencies), density)


def _white_part(frequencies, density, white_hz):
    # Cap the spectrum at its floor, the density at white_hz
    if white_hz is None:
        white_hz = frequencies[-1]
    if not frequencies[0] <= _positive(white_hz, "white_hz") <= frequencies[-1]:
        raise JitterError(f"white_hz {white_hz!r} lies outside the spectrum")
    floor = float(_density_at(frequencies, density, np.array([white_hz]))[0])
    return np.minimum(density, floor)


def sampled_sum_variance(frequencies, density, response, spacing_s, window_s):
    """Return the variance of a sum of noise samples taken every spacing_s over a window.

    With S(f) the one-sided density, |R(f)|^2 the response ahead of the sampling and
    n = Tw / T samples,

        Var = integral of S |R|^2 |sum_k exp(j 2 pi f k T)|^2 df.

    Near each multiple m / T the sum responds like the whole window,
    n^2 sinc^2(pi (f - m / T) Tw), whose area is n^2 / Tw, so for n >> 1

        Var = n^2 [integral of S |R|^2 sinc^2(pi f Tw) df
                   + sum over m >= 1 of S(m/T) |R(m/T)|^2 / Tw].

    The first term is the slow noise that neighbouring samples share. The second is the
    noise near each multiple of the sample rate, which the sampling folds onto the window,
    taken from the spectrum as it stands rather than from a grid that would alias it. The
    spectrum ends at its last frequency, and below its first it keeps its first value, so
    a flicker spectrum counts fully only down to its first frequency. Start the sweep near
    the inverse of the record that the counts serve.
    """
    count = window_s / spacing_s
    end = frequencies[-1]

    # Resolve the window's first lobes, then follow the spectrum in log steps
    uniform = np.arange(0.0, UNIFORM_LOBES / window_s, 1.0 / (LOBE_POINTS * window_s))
    points = max(2, math.ceil(DECADE_POINTS * math.log10(end / frequencies[0])))
    grid = np.union1d(uniform[uniform < end], np.geomspace(frequencies[0], end, points))
    slow = np.trapezoid(_density_at(frequencies, density, grid) * response(grid)
                        * np.sinc(grid * window_s) ** 2, grid)

    # Fold the multiples of the sample rate within the spectrum
    multiples = np.arange(1, math.floor(end * spacing_s) + 1) / spacing_s
    folded = np.sum(_density_at(frequencies, density, multiples) * response(multiples)) / window_s
    return count ** 2 * (slow + folded)


def current_jitter(frequencies_hz, density_a2_per_hz, current_a, charging_s, half_period_s,
                   window_s=WINDOW_S, white_hz=None):
    """Return a window's jitter from the charging current's noise.

    A ramp that charges for t_c with I + dI(t) reaches its threshold earlier by Q_k / I,
    with Q_k the integral of dI over that ramp. A window gathers n = Tw / T ramps, so the
    count moves by

        dN = sum_k Q_k / (I T)   half-periods.

    Q_k is the noise through the ramp's response P(f) = t_c sinc(pi f t_c), sampled once a
    half-period, so Var dN = sampled_sum_variance(S_I, |P|^2) / (I T)^2. For slow noise
    P = t_c, and this is the window's integrating response,

        dN = t_c / (I T^2) * integral of dI over Tw,
        Var dN = (t_c / (I T^2))^2 * integral of S_I |Tw sinc(pi f Tw)|^2 df.

    For white S_I the two terms give sqrt(S_I Tw / 2) / I * sqrt(t_c / T) / T, which is
    sqrt(S_I t_c / 2) / I a ramp gathered over n ramps, since noise during the comparator
    delay charges no ramp that is still timing.

    Pass the leg's one-sided density S_I in A^2/Hz on its rising frequencies in Hz, the leg
    current I in A, the charging time t_c = C (V_fire - V_start) / I and the half-period T
    in s, and the window Tw in s. The white-only figure caps the spectrum at its density at
    white_hz, by default its last frequency. Returns a Jitter in half-periods rms.
    """
    frequencies, density = _spectrum(frequencies_hz, density_a2_per_hz)
    current = _positive(current_a, "current_a")
    charging = _positive(charging_s, "charging_s")
    half = _positive(half_period_s, "half_period_s")
    window = _positive(window_s, "window_s")
    if charging > half or window <= half:
        raise JitterError(f"need charging_s <= half_period_s < window_s, got {charging!r}, "
                          f"{half!r} and {window!r}")

    # Ramp charge response, |P(f)|^2
    def ramp(f):
        return (charging * np.sinc(f * charging)) ** 2

    def spread(spectrum):
        variance = sampled_sum_variance(frequencies, spectrum, ramp, half, window)
        return math.sqrt(variance) / (current * half)

    return Jitter(spread(density), spread(_white_part(frequencies, density, white_hz)))


def comparator_jitter(frequencies_hz, density_v2_per_hz, slope_v_per_s, half_period_s,
                      window_s=WINDOW_S, comparators=2, white_hz=None):
    """Return a window's jitter from the comparators' input noise.

    Crossing k moves by v_n(t_k) / s on a ramp of slope s, and the oscillator carries each
    move into every half-period after it, so the count moves by

        dN = sum_k v_n(t_k) / (s T)   half-periods.

    The comparators take the crossings in turn, each with noise of its own, so

        Var dN = comparators * sampled_sum_variance(S_v, 1, comparators T) / (s T)^2.

    White noise adds as a random walk, n sigma^2 / (s T)^2 with sigma^2 the integral of S_v,
    while slow noise is shared by neighbouring crossings of one comparator and adds
    coherently. The comparator's bandwidth limits the white part, and the integral runs to
    the spectrum's end, so pass the density as the comparator's output sees it (output
    density over the squared gain at low frequency), or a flat input density that ends at
    the noise bandwidth.

    Pass S_v in V^2/Hz on rising frequencies in Hz, the slope in V/s at the threshold, the
    half-period T and the window Tw in s. The white-only figure caps the spectrum at its
    density at white_hz, by default its last frequency, so pass a frequency on the plateau
    when the spectrum rolls off. Returns a Jitter in half-periods rms.
    """
    frequencies, density = _spectrum(frequencies_hz, density_v2_per_hz)
    slope = _positive(slope_v_per_s, "slope_v_per_s")
    half = _positive(half_period_s, "half_period_s")
    window = _positive(window_s, "window_s")
    if not (isinstance(comparators, numbers.Integral) and comparators >= 1):
        raise JitterError(f"comparators must be a whole number of at least 1, got {comparators!r}")
    if window <= comparators * half:
        raise JitterError(f"a window of {window!r} s holds no crossing of each comparator")

    def flat(f):
        return np.ones_like(f)

    def spread(spectrum):
        variance = comparators * sampled_sum_variance(frequencies, spectrum, flat,
                                                      comparators * half, window)
        return math.sqrt(variance) / (slope * half)

    return Jitter(spread(density), spread(_white_part(frequencies, density, white_hz)))


def total(terms, half_period_s, window_s=WINDOW_S, white=False):
    """Return the terms' root-sum-square a window, and a half-period's share in seconds.

    The first figure is in half-periods rms. The second is the jitter that independent
    half-periods would need to give it, window * T / sqrt(Tw / T), which a model adds as
    seeded phase noise. With white set, both use the white-only figures.
    """
    half = _positive(half_period_s, "half_period_s")
    window = _positive(window_s, "window_s")
    figures = [term.white_window if white else term.window for term in terms]
    if not figures or not all(math.isfinite(value) and value >= 0.0 for value in figures):
        raise JitterError(f"need at least one finite jitter term, got {terms!r}")
    per_window = math.sqrt(sum(value ** 2 for value in figures))
    return per_window, per_window * half / math.sqrt(window / half)
