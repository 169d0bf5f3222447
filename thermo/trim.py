"""One-point trim computation."""

import math
import numbers
from dataclasses import dataclass

import numpy as np

from thermo import conversion as _conversion

SYSTEM_CLOCK_HZ = 12.288e6
TESTER_CLOCK_HZ = 12.288e6
NORMAL_WINDOW_CYCLES = 256
TEST_WINDOW_CYCLES = 8192
NORMAL_WINDOW_S = NORMAL_WINDOW_CYCLES / SYSTEM_CLOCK_HZ
TEST_WINDOW_S = TEST_WINDOW_CYCLES / TESTER_CLOCK_HZ
TEST_COUNT_LIMIT = 2 ** 20

CODE_MIN = 0
CODE_MAX = 255
CODE_MIDDLE = 128

# A set bit lowers its segment by 2^bit / 32 of a unit, so R(code) = R_unit (752 - code) / 32
STRING_STEPS = 752

# Long-window count of the typical part at 27 C
DEFAULT_TARGET_COUNT = 16000


class TrimError(ValueError):
    """Raised on a count, code or frequency that the trim can't use."""


@dataclass(frozen=True)
class TrimCode:
    code: int
    ideal_code: float
    saturated: bool


@dataclass(frozen=True)
class TrimResult:
    n_mid: int
    code: int
    ideal_code: float
    saturated: bool
    n_verify: int
    mid_phase: float
    verify_phase: float


def _positive_number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise TrimError(f"{name} must be positive and finite, got {value!r}")
    return value


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name} must be an integer count, got {value!r}")
    if not math.isfinite(float(value)) or float(value) != int(value):
        raise TrimError(f"{name} must be an integer count, got {value!r}")
    if int(value) <= 0:
        raise TrimError(f"{name} must be positive, got {value!r}, so the oscillator stopped")
    return int(value)


def _code(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TrimError(f"trim code must be an integer, got {value!r}")
    if not CODE_MIN <= int(value) <= CODE_MAX:
        raise TrimError(f"trim code must lie in {CODE_MIN}..{CODE_MAX}, got {value!r}")
    return int(value)


def resistance_ratio(code):
    """Return R(code) / R(128) = (752 - code) / 624."""
    return (STRING_STEPS - _code(code)) / (STRING_STEPS - CODE_MIDDLE)


def code_bits(code):
    """Return the register bits trim7..trim0 of a code."""
    code = _code(code)
    return tuple((code >> bit) & 1 for bit in reversed(range(8)))


def count_at_code(n_mid, code):
    """Return the count expected at a code from the count at the middle code.

    The frequency goes as 1/R to first order.
    """
    n_mid = _positive_number(n_mid, "n_mid")
    return n_mid * resistance_ratio(CODE_MIDDLE) / resistance_ratio(code)


def window_count(frequency_hz, window_s, phase):
    """Return the half periods that a window of window_s holds.

    The phase is the fraction of a half period already elapsed when the
    window opens, so the count is floor(phase + 2 f T).
    """
    frequency_hz = _positive_number(frequency_hz, "frequency_hz")
    window_s = _positive_number(window_s, "window_s")
    if isinstance(phase, bool) or not isinstance(phase, numbers.Real) \
            or not 0.0 <= float(phase) < 1.0:
        raise TrimError(f"phase must lie in [0, 1), got {phase!r}")
    return int(math.floor(float(phase) + 2.0 * frequency_hz * window_s))


def window_phases(seed, count):
    """Return count window phases drawn uniformly in [0, 1)."""
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
        raise TrimError(f"count must be a positive integer, got {count!r}")
    return _generator(seed).random(int(count))


def _generator(seed):
    if isinstance(seed, np.random.Generator):
        return seed
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or seed < 0:
        raise TrimError(f"seed must be a non-negative integer, got {seed!r}")
    return np.random.default_rng(int(seed))


def trim_code(n_mid, n_target=DEFAULT_TARGET_COUNT):
    """Return the code that brings the count read at the middle code to n_target.

    With N proportional to 1/R, N(code) = n_mid 624 / (752 - code), so the
    ideal code is 752 - 624 n_mid / n_target. It is rounded half up and
    clamped to 0..255, and a clamped code is flagged.
    """
    n_mid = _count(n_mid, "n_mid")
    n_target = _positive_number(n_target, "n_target")

    # Solve for the code
    middle = STRING_STEPS - CODE_MIDDLE
    ideal = STRING_STEPS - middle * n_mid / n_target
    rounded = math.floor(ideal + 0.5)

    # Clamp to the register
    code = min(max(rounded, CODE_MIN), CODE_MAX)
    return TrimCode(code=int(code), ideal_code=float(ideal), saturated=code != rounded)


def _test_read(frequency_hz, window_s, phase, name):
    count = window_count(frequency_hz, window_s, phase)
    if count >= TEST_COUNT_LIMIT:
        raise TrimError(
            f"{name} of {count} overflows the 20-bit test register "
            f"(frequency {frequency_hz!r} Hz)")
    return _count(count, name)


def run_trim(frequency_at_code, seed, n_target=DEFAULT_TARGET_COUNT,
             window_s=TEST_WINDOW_S):
    """Run the production trim on a part.

    frequency_at_code(code) returns the part's oscillator frequency in Hz at
    the chuck temperature. One long window is read at the middle code, the
    code is computed and applied, and a second long window is read. The
    window in which the code changes is discarded, which breaks the carried
    phase, so the verify read gets its own phase draw.
    """
    if not callable(frequency_at_code):
        raise TrimError("frequency_at_code must be callable")
    generator = _generator(seed)
    n_target = _positive_number(n_target, "n_target")
    window_s = _positive_number(window_s, "window_s")

    # Read at the middle code
    mid_phase = float(generator.random())
    n_mid = _test_read(frequency_at_code(CODE_MIDDLE), window_s, mid_phase, "n_mid")

    # Compute and apply the code
    trim = trim_code(n_mid, n_target)

    # Read the verify window
    verify_phase = float(generator.random())
    n_verify = _test_read(frequency_at_code(trim.code), window_s, verify_phase, "n_verify")

    return TrimResult(
        n_mid=n_mid,
        code=trim.code,
        ideal_code=trim.ideal_code,
        saturated=trim.saturated,
        n_verify=n_verify,
        mid_phase=mid_phase,
        verify_phase=verify_phase,
    )


def reading_temperature(count, n_verify, window_ratio=_conversion.WINDOW_RATIO,
                        conversion=None):
    """Return the temperature in C that one normal-window count reads."""
    count = _count(count, "count")
    n_verify = _count(n_verify, "n_verify")
    return _conversion.count_to_temperature(count, n_verify, window_ratio, conversion)
