"""Oscillator jitter tests."""

import math

import numpy as np
import pytest

from thermo import jitter

# Typical operating point at 27 C
CURRENT_A = 3.9e-6
HALF_PERIOD_S = 1.0 / (2.0 * 12.0e6)
CHARGING_S = HALF_PERIOD_S - 4.0e-9
SLOPE_V_PER_S = 9.6e6
WINDOW_S = jitter.WINDOW_S
COUNT = WINDOW_S / HALF_PERIOD_S

# Sweep of the model bench's noise runs, ten points a decade
FREQUENCIES_HZ = np.geomspace(1e3, 1e9, 61)


def current_closed_form(density):
    """Return sqrt(S Tw / 2) / I in half-periods, a ramp's share t_c / T of each one."""
    ramp_share = math.sqrt(CHARGING_S / HALF_PERIOD_S)
    return math.sqrt(density * WINDOW_S / 2.0) / CURRENT_A * ramp_share / HALF_PERIOD_S


def test_white_current_matches_closed_form():
    density = 1e-24
    result = jitter.current_jitter(FREQUENCIES_HZ, np.full(61, density), CURRENT_A, CHARGING_S,
                                   HALF_PERIOD_S)
    expected = current_closed_form(density)
    print(f"white current: {result.window:.6f} half-periods against {expected:.6f}")
    assert result.window == pytest.approx(expected, rel=0.01)
    assert result.white_window == result.window

    # Check that the tolerance tells a factor of 2 and a window without the delay apart
    assert result.window != pytest.approx(math.sqrt(2.0) * expected, rel=0.01)
    ungated = expected * math.sqrt(CHARGING_S / HALF_PERIOD_S)
    assert result.window != pytest.approx(ungated, rel=0.01)


def test_white_current_follows_the_window():
    density = 1e-24
    short, long = (jitter.current_jitter(FREQUENCIES_HZ, np.full(61, density), CURRENT_A,
                                         CHARGING_S, HALF_PERIOD_S, window_s=window).window
                   for window in (WINDOW_S, 4.0 * WINDOW_S))
    print(f"white current over 1 and 4 windows: {short:.6f} and {long:.6f} half-periods")
    assert long / short == pytest.approx(2.0, rel=0.01)


def test_flicker_current_exceeds_white_and_grows_with_window():
    # Pure 1/f, 1 pA/rtHz at 1 MHz
    density = 1e-18 / FREQUENCIES_HZ
    figures = [jitter.current_jitter(FREQUENCIES_HZ, density, CURRENT_A, CHARGING_S, HALF_PERIOD_S,
                                     window_s=window)
               for window in (WINDOW_S, 2.0 * WINDOW_S)]
    for result in figures:
        print(f"flicker current: {result.window:.5f} half-periods, white floor alone "
              f"{result.white_window:.6f}")
        assert result.window > 10.0 * result.white_window

    # Slow noise adds coherently, faster than the white part's square root
    assert figures[1].window > math.sqrt(2.0) * figures[0].window


def test_white_comparator_gives_random_walk():
    sigma_v = 200e-6
    density = np.full(61, sigma_v ** 2 / FREQUENCIES_HZ[-1])
    expected = math.sqrt(COUNT) * sigma_v / SLOPE_V_PER_S / HALF_PERIOD_S
    for comparators in (1, 2):
        result = jitter.comparator_jitter(FREQUENCIES_HZ, density, SLOPE_V_PER_S, HALF_PERIOD_S,
                                          comparators=comparators)
        print(f"white comparator, {comparators} of them: {result.window:.6f} half-periods "
              f"against {expected:.6f}")
        assert result.window == pytest.approx(expected, rel=0.01)
        assert result.window != pytest.approx(math.sqrt(2.0) * expected, rel=0.01)


def test_flicker_comparator_adds_coherently():
    # 1/f to a corner near 1 MHz, then 200 uV rms over the sweep
    white = (200e-6) ** 2 / FREQUENCIES_HZ[-1]
    density = white * (1.0 + 1e6 / FREQUENCIES_HZ)
    one, two = (jitter.comparator_jitter(FREQUENCIES_HZ, density, SLOPE_V_PER_S, HALF_PERIOD_S,
                                         comparators=comparators)
                for comparators in (1, 2))
    print(f"flicker comparator: {one.window:.6f} with one, {two.window:.6f} with two, white "
          f"alone {two.white_window:.6f} half-periods")
    assert two.white_window == pytest.approx(one.white_window, rel=0.01)
    assert one.window > two.window > two.white_window


def test_total_is_root_sum_square():
    terms = [jitter.Jitter(0.003, 0.002), jitter.Jitter(0.004, 0.001)]
    per_window, per_half_s = jitter.total(terms, HALF_PERIOD_S)
    print(f"total {per_window:.4f} half-periods, {per_half_s * 1e12:.3f} ps a half-period")
    assert per_window == pytest.approx(0.005, rel=1e-12)
    assert per_half_s == pytest.approx(0.005 * HALF_PERIOD_S / math.sqrt(COUNT), rel=1e-12)
    white, _ = jitter.total(terms, HALF_PERIOD_S, white=True)
    assert white == pytest.approx(math.sqrt(5e-6), rel=1e-12)


GOOD = np.full(61, 1e-24)


@pytest.mark.parametrize("frequencies, density", [
    (FREQUENCIES_HZ, np.where(np.arange(61) == 30, np.nan, GOOD)),
    (FREQUENCIES_HZ, np.where(np.arange(61) == 30, -1e-24, GOOD)),
    (FREQUENCIES_HZ[::-1], GOOD),
    (np.concatenate([FREQUENCIES_HZ[:30], FREQUENCIES_HZ[29:60]]), GOOD),
    (FREQUENCIES_HZ[:60], GOOD),
    ([], []),
    (np.concatenate([[0.0], FREQUENCIES_HZ[1:]]), GOOD),
    (FREQUENCIES_HZ, ["noise"] * 61)])
def test_garbled_spectra_fail(frequencies, density):
    for call in (
            lambda: jitter.current_jitter(frequencies, density, CURRENT_A, CHARGING_S,
                                          HALF_PERIOD_S),
            lambda: jitter.comparator_jitter(frequencies, density, SLOPE_V_PER_S, HALF_PERIOD_S)):
        with pytest.raises(jitter.JitterError) as error:
            call()
        print(f"refused: {error.value}")
        assert isinstance(error.value, ValueError)


@pytest.mark.parametrize("changes", [
    {"current_a": 0.0}, {"current_a": math.nan}, {"charging_s": 2 * HALF_PERIOD_S},
    {"window_s": HALF_PERIOD_S}, {"white_hz": 1e10}, {"half_period_s": -1.0}])
def test_garbled_current_figures_fail(changes):
    arguments = dict(current_a=CURRENT_A, charging_s=CHARGING_S, half_period_s=HALF_PERIOD_S)
    arguments.update(changes)
    with pytest.raises(jitter.JitterError):
        jitter.current_jitter(FREQUENCIES_HZ, GOOD, **arguments)


@pytest.mark.parametrize("changes", [
    {"slope_v_per_s": 0.0}, {"comparators": 0}, {"comparators": 1.5}, {"white_hz": 10.0},
    {"window_s": math.inf}])
def test_garbled_comparator_figures_fail(changes):
    arguments = dict(slope_v_per_s=SLOPE_V_PER_S, half_period_s=HALF_PERIOD_S)
    arguments.update(changes)
    with pytest.raises(jitter.JitterError):
        jitter.comparator_jitter(FREQUENCIES_HZ, GOOD, **arguments)


def test_total_without_terms_fails():
    with pytest.raises(jitter.JitterError):
        jitter.total([], HALF_PERIOD_S)
