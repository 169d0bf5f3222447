"""Sensor model tests."""

import math

import numpy as np
import pytest

from thermo import model


def typical_parameters(**changes):
    """Return block figures shaped like the typical corner's."""
    temperatures = (-20.0, 5.0, 27.0, 50.0, 75.0, 100.0, 125.0)
    settings = dict(
        current_temperatures_c=temperatures,
        currents_a=[4.0e-6 * (t + 273.15) / 300.15 for t in temperatures],
        block_temperatures_c=(-20.0, 27.0, 125.0),
        capacitances_f=(385e-15, 385e-15, 385e-15),
        start_v=(0.0, 0.0, 0.0),
        fire_v=(0.4, 0.4, 0.4),
        delays_s=(3.4e-9, 3.1e-9, 2.6e-9))
    settings.update(changes)
    return model.Parameters(**settings)


def test_half_period_and_frequency_of_known_values():
    # 0.4 pF from 0 to 0.4 V at 4 uA takes 40 ns, plus 2 ns of delay
    half = model.half_period(0.4e-12, 0.0, 0.4, 4e-6, 2e-9)
    print(f"half period {half * 1e9:.3f} ns")
    assert half == pytest.approx(42e-9, rel=1e-12)
    assert model.frequency(0.4e-12, 0.0, 0.4, 4e-6, 2e-9) == pytest.approx(1 / 84e-9, rel=1e-12)


@pytest.mark.parametrize("start_v, expected_s", [(0.02, 40e-9), (-0.01, 43e-9)])
def test_half_period_counts_the_swing_from_a_start_that_is_not_zero(start_v, expected_s):
    # A ramp that starts 20 mV up swings 0.38 V, 38 ns at 4 uA into 0.4 pF, plus 2 ns
    half = model.half_period(0.4e-12, start_v, 0.4, 4e-6, 2e-9)
    print(f"start {start_v * 1e3:+.0f} mV: half period {half * 1e9:.3f} ns")
    assert half == pytest.approx(expected_s, rel=1e-12)


def test_a_start_above_the_fire_level_fails():
    with pytest.raises(model.ModelError):
        model.half_period(0.4e-12, 0.41, 0.4, 4e-6, 2e-9)


def test_ramp_capacitance_from_slope():
    assert model.ramp_capacitance(3.5e-6, 9.0e6) == pytest.approx(388.9e-15, rel=1e-3)


def test_delta_vbe_at_27_c():
    # The plan's operating point gives 83.7 mV
    value = model.delta_vbe(300.15)
    print(f"delta VBE {value * 1e3:.2f} mV")
    assert value == pytest.approx(83.7e-3, abs=0.05e-3)


@pytest.mark.parametrize("arguments", [
    (0.0, 0.0, 0.4, 4e-6, 2e-9), (-0.4e-12, 0.0, 0.4, 4e-6, 2e-9),
    (0.4e-12, 0.0, 0.4, 0.0, 2e-9), (0.4e-12, 0.0, math.nan, 4e-6, 2e-9),
    (0.4e-12, math.nan, 0.4, 4e-6, 2e-9), (0.4e-12, 0.0, 0.4, 4e-6, math.inf),
    ([], 0.0, 0.4, 4e-6, 2e-9)])
def test_garbled_block_figures_fail(arguments):
    with pytest.raises(model.ModelError):
        model.half_period(*arguments)


@pytest.mark.parametrize("changes", [
    {"currents_a": [4e-6] * 6},
    {"current_temperatures_c": (-20.0, 5.0, 50.0, 27.0, 75.0, 100.0, 125.0)},
    {"capacitances_f": (385e-15, math.nan, 385e-15)},
    {"start_v": (0.0, math.nan, 0.0)},
    {"fire_v": (0.4, 0.4)},
    {"currents_a": [4e-6, 4e-6, -4e-6, 4e-6, 4e-6, 4e-6, 4e-6]},
    {"delays_s": (3e-9, 3e-9)}])
def test_garbled_parameters_fail(changes):
    with pytest.raises(model.ModelError):
        typical_parameters(**changes)


def test_model_frequency_follows_its_equation_at_a_run_temperature():
    parameters = typical_parameters()
    expected = 1.0 / (2.0 * (385e-15 * 0.4 / 4.0e-6 + 3.1e-9))
    assert float(parameters.frequency(27.0)) == pytest.approx(expected, rel=1e-9)


def test_sensitivity_of_a_ptat_current_with_delay():
    # A PTAT current gives 1/T, and a constant delay lowers it by its share of the half period
    parameters = typical_parameters(delays_s=(3.1e-9, 3.1e-9, 3.1e-9))
    value = model.sensitivity(parameters, 27.0)
    half = 385e-15 * 0.4 / 4.0e-6 + 3.1e-9
    share = (385e-15 * 0.4 / 4.0e-6) / half
    print(f"sensitivity {value * 100:.4f} %/K against {share / 300.15 * 100:.4f} %/K")
    assert value == pytest.approx(share / 300.15, rel=1e-4)


def test_as_temperature_sign_and_size():
    # A model 0.33 % fast at 0.33 %/K reads one kelvin high, and the other order reads low
    assert model.as_temperature(1.0033, 1.0, 0.0033) == pytest.approx(math.log(1.0033) / 0.0033, rel=1e-12)
    assert model.as_temperature(1.0, 1.0033, 0.0033) == pytest.approx(-math.log(1.0033) / 0.0033, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.as_temperature(1.0, 1.0, 0.0)


def test_gain_error_is_removed_by_the_trim():
    parameters = typical_parameters()
    error = model.error_after_trim(parameters, 125.0,
                                   lambda t: 1.01 * parameters.frequency(t))
    assert error == pytest.approx(0.0, abs=1e-9)


def test_offset_line_has_the_sign_of_a_constant_voltage():
    # A positive offset adds a larger share of delta VBE when it is small, so the hot end
    # reads low and the cold end reads high after the trim at 27 C
    lines = model.error_budget(typical_parameters(),
                               {"low": 1.0, "high": 1.0, "corner": 1.0}, (0.005, 0.005, 0.005))
    offset = next(line for line in lines if line.name == "offset")
    print(f"offset line {offset.cold_c:+.3f} C cold, {offset.hot_c:+.3f} C hot")
    assert offset.cold_c > 0.0 > offset.hot_c
    assert 0.3 < abs(offset.hot_c) < 1.5


def test_budget_total_adds_systematic_lines_and_root_sums_random_ones():
    lines = [model.BudgetLine("a", "random", "", 0.3, -0.4),
             model.BudgetLine("b", "random", "", 0.0, 0.3),
             model.BudgetLine("c", "corner", "", 0.2, 0.1),
             model.BudgetLine("d", "systematic", "", -0.05, 0.0)]
    assert model.budget_total(lines) == pytest.approx(0.5 + 0.25, abs=1e-12)


def test_uniform_array_reads_its_temperature():
    for kelvin in (253.15, 300.15, 398.15):
        reading = model.map_reading(kelvin, np.full(24, kelvin))
        assert reading == pytest.approx(kelvin, abs=1e-6)


def test_gradient_across_a_common_centroid_reads_near_the_mean():
    positions = model.array_positions()
    assert positions.shape == (24, 2)
    assert np.allclose(positions.mean(axis=0), 0.0)
    units = 300.15 + positions[:, 0] / 28.0
    assert abs(model.map_error(300.15, units)) < 0.05


def test_q1_sensitivity_is_about_minus_five():
    # VBE falls about 1.45 mV/K against 0.279 mV/K for delta VBE
    value = model.q1_sensitivity(300.15)
    print(f"Q1 sensitivity {value:.3f} K/K")
    assert -5.5 < value < -4.5


def test_conversion_error_follows_a_faster_part_at_the_hot_end():
    # A part 0.1 % faster at 125 C reads about 0.1 % / (d ln f / dT) higher after the trim
    base = typical_parameters()
    hot = base.current_temperatures_c.index(125.0)
    faster = list(base.currents_a)
    faster[hot] *= 1.0015
    raised = typical_parameters(currents_a=faster)
    change = model.conversion_error(raised, 125.0) - model.conversion_error(base, 125.0)
    expected = math.log(raised.frequency(125.0) / base.frequency(125.0)) / \
        model.sensitivity(base, 125.0)
    print(f"conversion error moves {change:+.4f} K against {expected:+.4f} K")
    assert change > 0.0
    assert change == pytest.approx(expected, rel=0.1)
    assert model.conversion_error(base, 27.0) == pytest.approx(
        model.conversion_error(raised, 27.0), abs=1e-3)


@pytest.mark.parametrize("shares, sign", [((0.006, 0.005, 0.004), -1.0), ((0.004, 0.005, 0.006), 1.0)])
def test_dither_line_follows_the_leg_share(shares, sign):
    # A constant share is nearly a gain that the trim removes, less the delay's part of the
    # half period that it does not shorten. A share that falls with temperature reads low at
    # the hot end, and one that rises reads high.
    flat = model.error_budget(typical_parameters(), {"low": 1.0, "high": 1.0, "corner": 1.0},
                              (0.005, 0.005, 0.005))
    moving = model.error_budget(typical_parameters(), {"low": 1.0, "high": 1.0, "corner": 1.0},
                                shares)
    flat_line = next(line for line in flat if line.name == "dither")
    line = next(line for line in moving if line.name == "dither")
    print(f"dither line {line.cold_c:+.4f} C cold, {line.hot_c:+.4f} C hot")
    assert flat_line.worst_c < 0.02
    assert sign * line.hot_c > 0.05
