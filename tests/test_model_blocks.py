"""Model block measurement tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from thermo.frequency import FrequencyError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_blocks", ROOT / "bench" / "model_blocks.py")
blocks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(blocks)

VDD = 1.2
VREF = 0.4
HALF_S = 40e-9
DELAY_S = 4e-9
GAP_S = 0.03e-9
STEP_S = 0.005e-9


def oscillator(charges, end_s):
    """Return two ramps and steering lines of an oscillator that fires DELAY_S after each
    crossing of VREF, with the other line rising GAP_S after one line falls."""
    time = np.arange(0.0, end_s, STEP_S)
    ramps = [np.zeros_like(time), np.zeros_like(time)]
    steers = [np.zeros_like(time), np.zeros_like(time)]
    slope = VREF / (HALF_S - DELAY_S)
    for index in range(charges):
        side = index % 2
        on = index * (HALF_S + GAP_S)
        inside = (time >= on) & (time < on + HALF_S)
        ramps[side][inside] = slope * (time[inside] - on)
        steers[side][inside] = VDD
    vref = np.full_like(time, VREF)
    current = np.full_like(time, 4e-6)
    return time, ramps, steers, vref, current


def test_delay_of_a_whole_record():
    time, ramps, steers, vref, current = oscillator(6, 6 * (HALF_S + GAP_S))
    charge = blocks.measure_charge(time, ramps[0], steers[0], steers[1], vref, current, VDD, 0.0)
    print(f"delay {charge['delay'] * 1e9:.4f} ns, fire {charge['fire_v']:.4f} V")
    assert charge["delay"] == pytest.approx(DELAY_S + GAP_S, abs=2 * STEP_S)
    assert charge["fire_v"] == pytest.approx(VREF, abs=1e-3)


def test_record_ending_between_the_steering_edges_takes_the_charge_before():
    # Ramp 1 charges in periods 0, 2 and 4, and the record ends inside the gap after period 4
    end = 4 * (HALF_S + GAP_S) + HALF_S + GAP_S / 2
    time, ramps, steers, vref, current = oscillator(5, end)
    charge = blocks.measure_charge(time, ramps[0], steers[0], steers[1], vref, current, VDD, 0.0)
    print(f"delay {charge['delay'] * 1e9:.4f} ns from the charge at {charge['on'] * 1e9:.2f} ns")
    assert charge["on"] == pytest.approx(2 * (HALF_S + GAP_S), abs=2 * STEP_S)
    assert charge["delay"] == pytest.approx(DELAY_S + GAP_S, abs=2 * STEP_S)


def test_other_ramp_that_never_starts_fails():
    time, ramps, steers, vref, current = oscillator(6, 6 * (HALF_S + GAP_S))
    with pytest.raises(FrequencyError, match="other ramp does not start"):
        blocks.measure_charge(time, ramps[0], steers[0], np.zeros_like(time), vref, current,
                              VDD, 0.0)
