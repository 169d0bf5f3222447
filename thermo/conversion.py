"""Count to temperature conversion."""

import csv
import json
import math
import numbers
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

COEFFICIENT_FILE = Path(__file__).with_name("conversion.json")
REFERENCE_TEMPERATURE_C = 27.0

# The ratio holds only while the tester clock runs at the system clock's
# 12.288 MHz. Pass the actual ratio for a slower tester clock.
WINDOW_RATIO = 8192 / 256


class ConversionError(ValueError):
    """Raised on a garbled coefficient file, table or count."""


@dataclass(frozen=True)
class Conversion:
    """Second-order polynomial T = c0 + c1 x + c2 x^2 in x = window_ratio N / N_verify."""

    c0: float
    c1: float
    c2: float
    source_table: str = ""

    def temperature(self, ratio):
        ratio = np.asarray(ratio, dtype=float)
        return self.c0 + ratio * (self.c1 + ratio * self.c2)

    def ratio(self, temperature_c):
        """Invert the polynomial on its rising branch."""
        temperature_c = np.asarray(temperature_c, dtype=float)
        if self.c2 == 0.0:
            if self.c1 <= 0.0:
                raise ConversionError("the conversion does not rise with x")
            return (temperature_c - self.c0) / self.c1

        # Take the root where dT/dx = c1 + 2 c2 x is positive
        discriminant = self.c1 ** 2 - 4.0 * self.c2 * (self.c0 - temperature_c)
        if np.any(discriminant < 0.0):
            raise ConversionError(
                "a temperature lies beyond the turning point of the conversion")
        return (-self.c1 + np.sqrt(discriminant)) / (2.0 * self.c2)


def _finite_number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ConversionError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ConversionError(f"{name} must be finite, got {value!r}")
    return float(value)


def load_conversion(path=None):
    """Read the committed coefficient file."""
    path = Path(path) if path is not None else COEFFICIENT_FILE
    return _load_conversion(str(path.resolve()))


@lru_cache(maxsize=8)
def _load_conversion(path):
    # Read the file
    try:
        with open(path, encoding="utf-8") as stream:
            content = json.load(stream)
    except FileNotFoundError:
        raise ConversionError(f"coefficient file {path} is missing") from None
    except json.JSONDecodeError as error:
        raise ConversionError(f"coefficient file {path} is not JSON: {error}") from None

    # Check its keys
    if not isinstance(content, dict):
        raise ConversionError(f"coefficient file {path} holds no object")
    if "generated_by" not in content:
        raise ConversionError(f"coefficient file {path} does not say what made it")
    coefficients = content.get("coefficients")
    if not isinstance(coefficients, dict):
        raise ConversionError(f"coefficient file {path} has no coefficients")
    values = {}
    for name in ("c0", "c1", "c2"):
        if name not in coefficients:
            raise ConversionError(f"coefficient file {path} lacks {name}")
        values[name] = _finite_number(coefficients[name], name)

    # Check the slope at the reference
    conversion = Conversion(**values, source_table=str(content.get("source_table", "")))
    if conversion.c1 + 2.0 * conversion.c2 <= 0.0:
        raise ConversionError(
            f"coefficient file {path} gives a conversion that falls at x = 1")
    return conversion


def _check_counts(count, n_verify, window_ratio):
    count = np.asarray(count, dtype=float)
    if count.size == 0:
        raise ConversionError("no count given")
    if not np.all(np.isfinite(count)):
        raise ConversionError("a count is NaN or infinite")
    if np.any(count <= 0.0):
        raise ConversionError("a count is zero or negative, so the oscillator stopped")
    n_verify = _finite_number(n_verify, "n_verify")
    if n_verify <= 0.0:
        raise ConversionError(f"n_verify must be positive, got {n_verify!r}")
    window_ratio = _finite_number(window_ratio, "window_ratio")
    if window_ratio <= 0.0:
        raise ConversionError(f"window_ratio must be positive, got {window_ratio!r}")
    return count, n_verify, window_ratio


def count_to_temperature(count, n_verify, window_ratio=WINDOW_RATIO, conversion=None):
    """Convert normal-window counts to degrees Celsius.

    The count is referred to the stored verify count of the long test
    window, so x = window_ratio * count / n_verify.
    """
    count, n_verify, window_ratio = _check_counts(count, n_verify, window_ratio)
    if conversion is None:
        conversion = load_conversion()
    temperature = conversion.temperature(window_ratio * count / n_verify)
    return float(temperature) if temperature.ndim == 0 else temperature


def temperature_to_count(temperature_c, n_verify, window_ratio=WINDOW_RATIO,
                         conversion=None):
    """Return the real-valued normal-window count that reads temperature_c."""
    temperature_c = np.asarray(temperature_c, dtype=float)
    if temperature_c.size == 0 or not np.all(np.isfinite(temperature_c)):
        raise ConversionError("temperature must be given and finite")
    _, n_verify, window_ratio = _check_counts(1.0, n_verify, window_ratio)
    if conversion is None:
        conversion = load_conversion()
    count = conversion.ratio(temperature_c) * n_verify / window_ratio
    return float(count) if count.ndim == 0 else count


@dataclass(frozen=True)
class ConversionTable:
    """Rows of the conversion sweep, sorted by temperature.

    ratio is x = window_ratio N / N_verify, the variable of the polynomial.
    """

    temperatures: np.ndarray
    frequencies: np.ndarray
    ratios: np.ndarray


TABLE_COLUMNS = ("temperature_c", "frequency_hz", "count_ratio")

# x follows the frequency exactly, since N = 2 f T_window and N_verify is one number
RATIO_TOLERANCE = 1e-6

# x at 27 C misses 1 by at most one verify count
REFERENCE_RATIO_TOLERANCE = 1e-3


def read_conversion_table(path):
    """Read a CSV table of temperature_c, frequency_hz and count_ratio = N / N_verify.

    Lines that begin with '#' are comments.
    """
    path = Path(path)
    try:
        with open(path, encoding="utf-8", newline="") as stream:
            lines = [line for line in stream if not line.lstrip().startswith("#")]
    except FileNotFoundError:
        raise ConversionError(f"conversion table {path} is missing") from None

    # Parse rows
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not set(TABLE_COLUMNS) <= set(
            name.strip() for name in reader.fieldnames):
        raise ConversionError(
            f"conversion table {path} needs the columns {', '.join(TABLE_COLUMNS)}")
    columns = {name: [] for name in TABLE_COLUMNS}
    for number, row in enumerate(reader, start=1):
        row = {key.strip(): value for key, value in row.items() if key is not None}
        try:
            for name in TABLE_COLUMNS:
                columns[name].append(float(row[name]))
        except (TypeError, ValueError):
            raise ConversionError(
                f"conversion table {path} row {number} is not numeric: {row}") from None
    return check_conversion_table(*(columns[name] for name in TABLE_COLUMNS))


def check_conversion_table(temperatures, frequencies, count_ratios,
                           window_ratio=WINDOW_RATIO):
    temperatures = np.asarray(temperatures, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    ratios = np.asarray(count_ratios, dtype=float) * window_ratio
    if not temperatures.shape == frequencies.shape == ratios.shape or temperatures.ndim != 1:
        raise ConversionError("temperatures, frequencies and ratios must be matching lists")

    # Check the values
    if temperatures.size < 4:
        raise ConversionError(
            f"a second-order fit needs at least 4 rows, got {temperatures.size}")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(frequencies))
            and np.all(np.isfinite(ratios))):
        raise ConversionError("the table holds NaN or infinite values")
    if np.any(frequencies <= 0.0) or np.any(ratios <= 0.0):
        raise ConversionError("the table holds a frequency or ratio that is not positive")
    if np.unique(temperatures).size != temperatures.size:
        raise ConversionError("the table repeats a temperature")
    at_reference = temperatures == REFERENCE_TEMPERATURE_C
    if not np.any(at_reference):
        raise ConversionError(
            f"the table has no row at the trim temperature {REFERENCE_TEMPERATURE_C} C")

    # Check the ratio against the frequency
    reference = ratios[at_reference][0]
    if abs(reference - 1.0) > REFERENCE_RATIO_TOLERANCE:
        raise ConversionError(
            f"x = {reference!r} at the trim temperature, where it should be 1 "
            f"within {REFERENCE_RATIO_TOLERANCE}")
    scale = ratios / frequencies
    spread = np.max(np.abs(scale / scale[at_reference][0] - 1.0))
    if spread > RATIO_TOLERANCE:
        raise ConversionError(
            f"the ratio does not follow the frequency (off by {spread:.2e} in a row)")

    # Sort by temperature
    order = np.argsort(temperatures)
    if np.any(np.diff(frequencies[order]) <= 0.0):
        raise ConversionError("the frequency does not rise with temperature")
    return ConversionTable(temperatures[order], frequencies[order], ratios[order])


def fit_conversion(table):
    """Fit T(x) by least squares, with x = window_ratio N / N_verify.

    Returns the conversion and its largest residual in kelvin.
    """
    if not isinstance(table, ConversionTable):
        raise ConversionError("fit_conversion takes a ConversionTable")
    ratio = table.ratios

    # Solve the least-squares problem
    design = np.column_stack([np.ones_like(ratio), ratio, ratio ** 2])
    solution, _, _, _ = np.linalg.lstsq(design, table.temperatures, rcond=None)
    conversion = Conversion(*(float(value) for value in solution))
    residual = float(np.max(np.abs(conversion.temperature(ratio) - table.temperatures)))
    return conversion, residual
