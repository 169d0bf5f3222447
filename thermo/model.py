"""Sensor model."""

import math
from dataclasses import dataclass

import numpy as np

from thermo import conversion, trim

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
ROOM_C = 27.0

# Array of the PTAT core
EMISSION = 1.018
AREA_RATIO = 24
UNIT_CURRENT_A = 1e-6
ARRAY_PITCH_UM = (7.0, 7.2)

# Counter window and the count that the trim aims at in it
WINDOW_S = trim.NORMAL_WINDOW_S
TARGET_COUNT = trim.DEFAULT_TARGET_COUNT * trim.NORMAL_WINDOW_S / trim.TEST_WINDOW_S

# Lines of the error budget that no block run of the model bench measures
# The offset is the specification's limit, judged on the drawn core by its own bench. The
# mirror and ladder lines are the plan's allowances, measured by the offset and ladder benches.
OFFSET_SIGMA_V = 0.35e-3       # the specification's limit on the op-amp offset sigma
WORST_OF_SAMPLES = 2.0         # the worst of 20 normal samples lies near 2 sigma
MIRROR_RATIO_ERROR = 0.0005    # non-PTAT mirror and unit mismatch at 27 C
LADDER_SHIFT_HOT = 0.0005      # switch on-resistance and leakage at 125 C

# Mean dither number and the cycles of a window
DITHER_MEAN = 127.5
DITHER_CYCLES = 256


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


def half_period(capacitance_f, start_v, fire_v, current_a, delay_s):
    """Return C (V_fire - V_start) / I + td."""
    _finite_positive(capacitance_f, "capacitance")
    _finite_positive(current_a, "current")
    swing = np.asarray(fire_v, dtype=float) - np.asarray(start_v, dtype=float)
    _finite_positive(swing, "ramp swing V_fire - V_start")
    if not np.all(np.isfinite(delay_s)):
        raise ModelError(f"delay {delay_s!r} is not finite")
    return np.asarray(capacitance_f) * swing / np.asarray(current_a) + np.asarray(delay_s)


def frequency(capacitance_f, start_v, fire_v, current_a, delay_s):
    """Return f = 1 / (2 (C (V_fire - V_start) / I + td))."""
    return 1.0 / (2.0 * half_period(capacitance_f, start_v, fire_v, current_a, delay_s))


def ramp_capacitance(current_a, slope_v_per_s):
    """Return the ramp node's effective capacitance, C = I / (dV/dt)."""
    return _finite_positive(current_a, "current") / _finite_positive(slope_v_per_s, "slope")


def _through(temperatures_c, values, temperature_c):
    """Interpolate a block figure with a polynomial through its run temperatures."""
    degree = min(2, len(values) - 1)
    return np.polyval(np.polyfit(temperatures_c, values, degree), temperature_c)


@dataclass
class Parameters:
    """Block figures of one corner, each from its own block run.

    I(T) comes from the core's oscillator leg into a node at the ramp's mean voltage,
    C, V_start and V_fire from the ramp bench, and td from the comparator and latch
    on a ramp of the real slope.
    """

    current_temperatures_c: tuple
    currents_a: tuple
    block_temperatures_c: tuple
    capacitances_f: tuple
    start_v: tuple
    fire_v: tuple
    delays_s: tuple
    leakages_a: tuple = None

    def __post_init__(self):
        pairs = ((self.current_temperatures_c, self.currents_a, "currents"),
                 (self.block_temperatures_c, self.capacitances_f, "capacitances"),
                 (self.block_temperatures_c, self.start_v, "start voltages"),
                 (self.block_temperatures_c, self.fire_v, "fire voltages"),
                 (self.block_temperatures_c, self.delays_s, "delays"))
        for temperatures, values, name in pairs:
            if len(temperatures) != len(values) or len(values) < 2:
                raise ModelError(f"{name}: {len(values)} values at {len(temperatures)} temperatures")
            if np.any(np.diff(temperatures) <= 0.0):
                raise ModelError(f"{name}: temperatures {temperatures} do not rise")
            if not np.all(np.isfinite(np.asarray(values, dtype=float))):
                raise ModelError(f"{name}: {values!r} are not all finite")
        _finite_positive(self.currents_a, "currents")
        _finite_positive(self.capacitances_f, "capacitances")
        _finite_positive(np.asarray(self.fire_v) - np.asarray(self.start_v), "ramp swings")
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
        return _through(self.block_temperatures_c, self.capacitances_f, temperature_c)

    def start(self, temperature_c):
        return _through(self.block_temperatures_c, self.start_v, temperature_c)

    def fire(self, temperature_c):
        return _through(self.block_temperatures_c, self.fire_v, temperature_c)

    def delay(self, temperature_c):
        return _through(self.block_temperatures_c, self.delays_s, temperature_c)

    def half_period(self, temperature_c, current_scale=1.0, delay_shift=0.0):
        return half_period(self.capacitance(temperature_c), self.start(temperature_c),
                           self.fire(temperature_c), self.current(temperature_c) * current_scale,
                           self.delay(temperature_c) + delay_shift)

    def frequency(self, temperature_c, current_scale=1.0, delay_shift=0.0):
        return 0.5 / self.half_period(temperature_c, current_scale, delay_shift)

    def dither_step(self, temperature_c, leg_share, cycle_s):
        """Return the half-periods that one cycle of the dither leg adds.

        The leg adds leg_share of the charging current for one cycle, so the phase gains
        cycle_s times the rise in the half-period rate, 2 (f(I (1 + share)) - f(I)).
        """
        raised = self.frequency(temperature_c, 1.0 + np.asarray(leg_share))
        return 2.0 * cycle_s * (raised - self.frequency(temperature_c))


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


def conversion_error(parameters, temperature_c, fixed=None):
    """Return the reading error of the fixed conversion on the model, trimmed at 27 C.

    The conversion was fitted once at the typical corner, so at another corner this is the
    error that the corner's own delay, capacitor and resistor shape leave after the trim.
    """
    fixed = conversion.load_conversion() if fixed is None else fixed
    n_verify = 2.0 * float(parameters.frequency(ROOM_C)) * trim.TEST_WINDOW_S
    count = 2.0 * float(parameters.frequency(temperature_c)) * trim.NORMAL_WINDOW_S
    return float(conversion.count_to_temperature(count, n_verify, conversion=fixed)) - temperature_c


def error_budget(parameters, supply_frequencies, dither_shares, cold_c=-20.0, hot_c=125.0):
    """Return the budget's lines as reading errors at the cold and hot ends.

    supply_frequencies maps each supply end to the model's frequency at 27 C, with the
    corner's own supply under the key 'corner'. dither_shares gives the dither leg's share
    of the charging current at each block temperature.
    """
    def offset(temperature_c):
        voltage = WORST_OF_SAMPLES * OFFSET_SIGMA_V
        return parameters.frequency(temperature_c,
                                    1.0 + voltage / delta_vbe(temperature_c + KELVIN))

    def mirror(temperature_c):
        # Weak-inversion mismatch scales as 1 / T, so its change over temperature remains
        scale = (ROOM_C + KELVIN) / (temperature_c + KELVIN)
        return parameters.frequency(temperature_c, 1.0 + MIRROR_RATIO_ERROR * scale)

    def ladder(temperature_c):
        # Switch leakage doubles every 10 K, so the shift is negligible at and below 27 C
        shift = LADDER_SHIFT_HOT * 2.0 ** ((temperature_c - 125.0) / 10.0)
        return parameters.frequency(temperature_c, 1.0 / (1.0 + shift))

    def leakage(temperature_c):
        lost = parameters.leakage(temperature_c) / parameters.current(temperature_c)
        return parameters.frequency(temperature_c, 1.0 - lost)

    def dither(temperature_c):
        # The mean number of 127.5 cycles in 256 adds that share of the leg to the current
        share = np.interp(temperature_c, parameters.block_temperatures_c, dither_shares)
        return parameters.frequency(temperature_c, 1.0 + share * DITHER_MEAN / DITHER_CYCLES)

    lines = []
    sources = (("offset", "random", f"{WORST_OF_SAMPLES:g} x the specification's sigma of "
                f"{OFFSET_SIGMA_V * 1e3:g} mV", offset),
               ("mirror", "random", f"plan's {MIRROR_RATIO_ERROR * 100:g} % at 27 C, scaling as 1/T",
                mirror),
               ("ladder", "corner", f"plan's {LADDER_SHIFT_HOT * 100:g} % of R at 125 C", ladder),
               ("leakage", "systematic", "off discharge switch of the ramp, simulated", leakage),
               ("dither", "systematic", "mean dither leg, from the ramp runs", dither))
    for name, kind, source, perturbed in sources:
        lines.append(BudgetLine(name, kind, source,
                                error_after_trim(parameters, cold_c, perturbed),
                                error_after_trim(parameters, hot_c, perturbed)))

    # Read the corner's delay, capacitor and resistor shape through the fixed conversion
    fixed = conversion.load_conversion()
    lines.append(BudgetLine("corner", "corner", "the block figures through the fixed conversion",
                            conversion_error(parameters, cold_c, fixed),
                            conversion_error(parameters, hot_c, fixed)))

    # Take the supply line from the block runs at both ends at 27 C
    room = sensitivity(parameters, ROOM_C)
    shifts = [float(as_temperature(supply_frequencies[end], supply_frequencies["corner"], room))
              for end in ("low", "high")]
    lines.append(BudgetLine("supply", "corner", "block runs at both supply ends at 27 C",
                            shifts[0], shifts[1]))
    return lines


def budget_total(lines):
    """Return the sum of the systematic lines plus the root-sum-square of the random ones."""
    systematic = sum(line.worst_c for line in lines if line.kind != "random")
    random = math.sqrt(sum(line.worst_c ** 2 for line in lines if line.kind == "random"))
    return systematic + random


@dataclass(frozen=True)
class VbeTable:
    """VBE of one diode-connected unit at a known current, against temperature."""

    temperatures_c: tuple
    vbe_v: tuple
    current_a: float

    def __post_init__(self):
        if len(self.temperatures_c) != len(self.vbe_v) or len(self.vbe_v) < 3:
            raise ModelError(f"a VBE table needs three or more points, got {self.vbe_v!r}")
        _finite_positive(self.vbe_v, "VBE")
        _finite_positive(self.current_a, "VBE current")


# Diode-connected unit at 1 uA, typical models, for the model's own tests
KIT_VBE = VbeTable((-20.0, 27.0, 125.0), (0.730, 0.665, 0.522), 1e-6)


def saturation_current(temperature_k, vbe=KIT_VBE):
    """Return a unit's saturation current from a VBE table, fitted over temperature."""
    fit = np.polyfit(np.array(vbe.temperatures_c) + KELVIN, vbe.vbe_v, 2)
    return vbe.current_a * np.exp(-np.polyval(fit, temperature_k) /
                                  (EMISSION * thermal_voltage(temperature_k)))


def unit_vbe(current_a, temperature_k, vbe=KIT_VBE):
    return EMISSION * thermal_voltage(temperature_k) * \
        np.log(current_a / saturation_current(temperature_k, vbe))


def parallel_vbe(current_a, temperatures_k, vbe=KIT_VBE):
    """Solve the common VBE of diodes in parallel at their own temperatures."""
    temperatures_k = _finite_positive(temperatures_k, "unit temperatures")
    low, high = 0.0, 1.5
    for _ in range(200):
        middle = 0.5 * (low + high)
        total = np.sum(saturation_current(temperatures_k, vbe) *
                       np.exp(middle / (EMISSION * thermal_voltage(temperatures_k))))
        low, high = (middle, high) if total < current_a else (low, middle)
    return 0.5 * (low + high)


def array_positions():
    """Return the 24 units' positions in um, in the 5 x 5 centre of the 7 x 7 array."""
    return np.array([(i * ARRAY_PITCH_UM[0], j * ARRAY_PITCH_UM[1])
                     for i in range(-2, 3) for j in range(-2, 3) if (i, j) != (0, 0)])


def map_reading(q1_temperature_k, unit_temperatures_k, current_a=2e-6, vbe=KIT_VBE):
    """Return the temperature that the array's ΔVBE reads, as n k T / q ln 24."""
    difference = unit_vbe(current_a, q1_temperature_k, vbe) - \
        parallel_vbe(current_a, unit_temperatures_k, vbe)
    return difference / (EMISSION * BOLTZMANN / CHARGE * math.log(AREA_RATIO))


def map_error(q1_temperature_k, unit_temperatures_k, current_a=2e-6, vbe=KIT_VBE):
    """Return the reading against the mean temperature of the 24 units."""
    return map_reading(q1_temperature_k, unit_temperatures_k, current_a, vbe) - \
        float(np.mean(unit_temperatures_k))


def q1_sensitivity(temperature_k, step_k=0.1, vbe=KIT_VBE):
    """Return how far the reading moves per kelvin of Q1 alone."""
    units = np.full(AREA_RATIO, temperature_k)
    return (map_reading(temperature_k + step_k, units, vbe=vbe) -
            map_reading(temperature_k, units, vbe=vbe)) / step_k
