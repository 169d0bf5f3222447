"""Sensor model."""

import math
from dataclasses import dataclass

import numpy as np

from thermo import trim

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
ROOM_C = 27.0

# Array of the PTAT core
EMISSION = 1.018
AREA_RATIO = 24
UNIT_CURRENT_A = 1e-6
# Diode-connected unit at 1 uA, typical models, at -20, 27 and 125 C
KIT_VBE_TEMPERATURES_C = (-20.0, 27.0, 125.0)
KIT_VBE_V = (0.730, 0.665, 0.522)
ARRAY_PITCH_UM = (7.0, 7.2)

# Counter window and the count that the trim aims at in it
WINDOW_S = trim.NORMAL_WINDOW_S
TARGET_COUNT = trim.DEFAULT_TARGET_COUNT * trim.NORMAL_WINDOW_S / trim.TEST_WINDOW_S

# Lines of the error budget that the model takes from the plan, not from a run
OFFSET_SIGMA_V = 0.35e-3       # the specification's limit on the op-amp offset sigma
WORST_OF_SAMPLES = 2.0         # the worst of 20 normal samples lies near 2 sigma
MIRROR_RATIO_ERROR = 0.0005    # non-PTAT mirror and unit mismatch at 27 C
DELAY_SPREAD_S = 0.15e-9       # delay spread between corners that the plan allows
LADDER_SHIFT_HOT = 0.0005      # switch on-resistance and leakage at 125 C


class ModelError(ValueError):
    """Raised on a parameter that the model can't use."""


def _finite_positive(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)) or not np.all(array > 0.0):
        raise ModelError(f"{name} must be finite and positive, got {values!r}")
    return array


def thermal_voltage(temperature_k):
    return BOLTZMANN * np.asarray(temperature_k, dtype=float) / CHARGE


def delta_vbe(temperature_k, ratio=AREA_RATIO, emission=EMISSION):
    """Return the 1:ratio array's base-emitter difference at equal currents."""
    return emission * thermal_voltage(temperature_k) * math.log(ratio)


def half_period(capacitance_f, threshold_v, current_a, delay_s):
    """Return C Vref / I + td."""
    _finite_positive(capacitance_f, "capacitance")
    _finite_positive(threshold_v, "threshold")
    _finite_positive(current_a, "current")
    if not np.all(np.isfinite(delay_s)):
        raise ModelError(f"delay {delay_s!r} is not finite")
    return np.asarray(capacitance_f) * threshold_v / np.asarray(current_a) + np.asarray(delay_s)


def frequency(capacitance_f, threshold_v, current_a, delay_s):
    """Return f = 1 / (2 (C Vref / I + td))."""
    return 1.0 / (2.0 * half_period(capacitance_f, threshold_v, current_a, delay_s))


def ramp_capacitance(current_a, slope_v_per_s):
    """Return the ramp node's effective capacitance, C = I / (dV/dt)."""
    return _finite_positive(current_a, "current") / _finite_positive(slope_v_per_s, "slope")


@dataclass
class Parameters:
    """Block figures of one corner, as simulated by the model bench."""

    threshold_v: float
    current_temperatures_c: tuple
    currents_a: tuple
    run_temperatures_c: tuple
    capacitances_f: tuple
    delays_s: tuple
    leg_ratios: tuple = None
    leakages_a: tuple = None

    def __post_init__(self):
        pairs = ((self.current_temperatures_c, self.currents_a, "currents"),
                 (self.run_temperatures_c, self.capacitances_f, "capacitances"),
                 (self.run_temperatures_c, self.delays_s, "delays"))
        for temperatures, values, name in pairs:
            if len(temperatures) != len(values) or len(values) < 2:
                raise ModelError(f"{name}: {len(values)} values at {len(temperatures)} temperatures")
            if np.any(np.diff(temperatures) <= 0.0):
                raise ModelError(f"{name}: temperatures {temperatures} do not rise")
        _finite_positive(self.currents_a, "currents")
        _finite_positive(self.capacitances_f, "capacitances")
        _finite_positive(self.threshold_v, "threshold")
        if self.leakages_a is not None and len(self.leakages_a) != len(self.currents_a):
            raise ModelError("leakages and currents differ in length")

    def current(self, temperature_c):
        """Interpolate I(T) with a cubic through the simulated points."""
        degree = min(3, len(self.currents_a) - 1)
        fit = np.polyfit(self.current_temperatures_c, self.currents_a, degree)
        return np.polyval(fit, temperature_c)

    def leakage(self, temperature_c):
        """Interpolate the ramp's leakage in log scale, since it grows exponentially."""
        if self.leakages_a is None:
            return np.zeros_like(np.asarray(temperature_c, dtype=float))
        magnitude = np.log(np.maximum(np.abs(self.leakages_a), 1e-18))
        return np.exp(np.interp(temperature_c, self.current_temperatures_c, magnitude))

    def capacitance(self, temperature_c):
        degree = len(self.capacitances_f) - 1
        return np.polyval(np.polyfit(self.run_temperatures_c, self.capacitances_f, degree),
                          temperature_c)

    def delay(self, temperature_c):
        degree = len(self.delays_s) - 1
        return np.polyval(np.polyfit(self.run_temperatures_c, self.delays_s, degree),
                          temperature_c)

    def _run_figure(self, values, temperature_c):
        if values is None:
            return np.ones_like(np.asarray(temperature_c, dtype=float))
        degree = len(values) - 1
        return np.polyval(np.polyfit(self.run_temperatures_c, values, degree), temperature_c)

    def charging_current(self, temperature_c):
        """Return the leg current while the oscillator switches, I(T) times the leg ratio."""
        return self.current(temperature_c) * self._run_figure(self.leg_ratios, temperature_c)

    def frequency(self, temperature_c, current_scale=1.0, delay_shift=0.0):
        current = self.charging_current(temperature_c) * current_scale
        return frequency(self.capacitance(temperature_c), self.threshold_v, current,
                         self.delay(temperature_c) + delay_shift)


def sensitivity(parameters, temperature_c, step_k=0.5):
    """Return d ln f / dT in 1/K at a temperature."""
    upper = parameters.frequency(temperature_c + step_k)
    lower = parameters.frequency(temperature_c - step_k)
    return float(np.log(upper / lower) / (2.0 * step_k))


def as_temperature(frequency_model, frequency_reference, sensitivity_per_k):
    """Return a frequency difference as temperature, ln(f_model / f_reference) / (d ln f / dT)."""
    _finite_positive(frequency_model, "model frequency")
    _finite_positive(frequency_reference, "reference frequency")
    if not sensitivity_per_k > 0.0:
        raise ModelError(f"sensitivity {sensitivity_per_k!r} is not positive")
    return np.log(np.asarray(frequency_model) / np.asarray(frequency_reference)) / sensitivity_per_k


def error_after_trim(parameters, temperature_c, perturbed):
    """Return the reading error at a temperature after a one-point trim at 27 C.

    perturbed(temperature_c) gives the frequency of the part with one error source,
    and the trim removes its ratio to the model at 27 C.
    """
    nominal = parameters.frequency(temperature_c) / parameters.frequency(ROOM_C)
    actual = perturbed(temperature_c) / perturbed(ROOM_C)
    return float(np.log(actual / nominal) / sensitivity(parameters, temperature_c))


@dataclass
class BudgetLine:
    name: str
    kind: str
    source: str
    cold_c: float
    hot_c: float

    @property
    def worst_c(self):
        return max(abs(self.cold_c), abs(self.hot_c))


def error_budget(parameters, supply_frequencies, cold_c=-20.0, hot_c=125.0):
    """Return the budget's lines as reading errors at the cold and hot ends.

    supply_frequencies maps each supply end to the model's frequency at 27 C, with the
    corner's own supply under the key 'corner'.
    """
    def offset(temperature_c):
        voltage = WORST_OF_SAMPLES * OFFSET_SIGMA_V
        return parameters.frequency(temperature_c,
                                    1.0 + voltage / delta_vbe(temperature_c + KELVIN))

    def mirror(temperature_c):
        # Weak-inversion mismatch scales as 1 / T, so its change over temperature remains
        scale = (ROOM_C + KELVIN) / (temperature_c + KELVIN)
        return parameters.frequency(temperature_c, 1.0 + MIRROR_RATIO_ERROR * scale)

    def delay(temperature_c):
        return parameters.frequency(temperature_c, delay_shift=DELAY_SPREAD_S)

    def ladder(temperature_c):
        # Switch leakage doubles every 10 K, so the shift is negligible at and below 27 C
        shift = LADDER_SHIFT_HOT * 2.0 ** ((temperature_c - 125.0) / 10.0)
        return parameters.frequency(temperature_c, 1.0 / (1.0 + shift))

    def leakage(temperature_c):
        lost = parameters.leakage(temperature_c) / parameters.current(temperature_c)
        return parameters.frequency(temperature_c, 1.0 - lost)

    lines = []
    sources = (("offset", "random", f"{WORST_OF_SAMPLES:g} x the specification's sigma of "
                f"{OFFSET_SIGMA_V * 1e3:g} mV", offset),
               ("mirror", "random", f"{MIRROR_RATIO_ERROR * 100:g} % at 27 C, scaling as 1/T",
                mirror),
               ("delay", "corner", f"{DELAY_SPREAD_S * 1e9:g} ns added to the simulated delay",
                delay),
               ("ladder", "corner", f"{LADDER_SHIFT_HOT * 100:g} % of R at 125 C", ladder),
               ("leakage", "systematic", "off switches of the ramp, simulated", leakage))
    for name, kind, source, perturbed in sources:
        lines.append(BudgetLine(name, kind, source,
                                error_after_trim(parameters, cold_c, perturbed),
                                error_after_trim(parameters, hot_c, perturbed)))

    # Take the supply line from the simulated ends at 27 C
    room = sensitivity(parameters, ROOM_C)
    shifts = [float(as_temperature(supply_frequencies[end], supply_frequencies["corner"], room))
              for end in ("low", "high")]
    lines.append(BudgetLine("supply", "corner", "simulated supply ends at 27 C",
                            shifts[0], shifts[1]))
    return lines


def budget_total(lines):
    """Return the sum of the systematic lines plus the root-sum-square of the random ones."""
    systematic = sum(line.worst_c for line in lines if line.kind != "random")
    random = math.sqrt(sum(line.worst_c ** 2 for line in lines if line.kind == "random"))
    return systematic + random


def saturation_current(temperature_k):
    """Return a unit's saturation current from the kit's VBE at 1 uA, fitted over temperature."""
    fit = np.polyfit(np.array(KIT_VBE_TEMPERATURES_C) + KELVIN, KIT_VBE_V, 2)
    vbe = np.polyval(fit, temperature_k)
    return UNIT_CURRENT_A * np.exp(-vbe / (EMISSION * thermal_voltage(temperature_k)))


def unit_vbe(current_a, temperature_k):
    return EMISSION * thermal_voltage(temperature_k) * np.log(current_a / saturation_current(temperature_k))


def parallel_vbe(current_a, temperatures_k):
    """Solve the common VBE of diodes in parallel at their own temperatures."""
    temperatures_k = _finite_positive(temperatures_k, "unit temperatures")
    low, high = 0.0, 1.5
    for _ in range(200):
        middle = 0.5 * (low + high)
        total = np.sum(saturation_current(temperatures_k) *
                       np.exp(middle / (EMISSION * thermal_voltage(temperatures_k))))
        low, high = (middle, high) if total < current_a else (low, middle)
    return 0.5 * (low + high)


def array_positions():
    """Return the 24 units' positions in um, in the 5 x 5 centre of the 7 x 7 array."""
    return np.array([(i * ARRAY_PITCH_UM[0], j * ARRAY_PITCH_UM[1])
                     for i in range(-2, 3) for j in range(-2, 3) if (i, j) != (0, 0)])


def map_reading(q1_temperature_k, unit_temperatures_k, current_a=2e-6):
    """Return the temperature that the array's ΔVBE reads, as n k T / q ln 24."""
    difference = unit_vbe(current_a, q1_temperature_k) - parallel_vbe(current_a, unit_temperatures_k)
    return difference / (EMISSION * BOLTZMANN / CHARGE * math.log(AREA_RATIO))


def map_error(q1_temperature_k, unit_temperatures_k, current_a=2e-6):
    """Return the reading against the mean temperature of the 24 units."""
    return map_reading(q1_temperature_k, unit_temperatures_k, current_a) - \
        float(np.mean(unit_temperatures_k))


def q1_sensitivity(temperature_k, step_k=0.1):
    """Return how far the reading moves per kelvin of Q1 alone."""
    units = np.full(AREA_RATIO, temperature_k)
    return (map_reading(temperature_k + step_k, units) - map_reading(temperature_k, units)) / step_k


def jitter(comparator_noise_v, slope_v_per_s, current_noise_a2_per_hz, ramp_time_s,
           current_a, half_period_s, count):
    """Estimate the jitter of one half-period and the accumulated jitter of a window.

    The comparator's input noise moves each crossing by its rms over the slope, and the
    charging current's white noise integrated over one ramp adds sqrt(S T / 2) / I. The
    half-periods are independent, so a window of count half-periods gathers sqrt(count)
    of them. Flicker noise is left out.
    """
    comparator_s = comparator_noise_v / slope_v_per_s
    current_s = math.sqrt(current_noise_a2_per_hz * ramp_time_s / 2.0) / current_a
    per_half_s = math.hypot(comparator_s, current_s)
    per_window = math.sqrt(count) * per_half_s / half_period_s
    return comparator_s, current_s, per_half_s, per_window
