import math
import operator
from dataclasses import dataclass

MID_CODE = 8
LAST_CODE = 15
FIXED_SHARE = 0.70  # fixed branch, 35 of 50 units
STEP_SHARE = 0.04  # one code step, 2 of 50 units
MID_GAIN = FIXED_SHARE + MID_CODE * STEP_SHARE  # 1.02


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    i_mid: float
    i_trim: float
    error_pct: float


def _current(name, value):
    if value is None or isinstance(value, bool):
        raise TrimError(f"{name} is missing or not a number")
    try:
        current = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(current):
        raise TrimError(f"{name} is NaN or inf")
    if current <= 0.0:
        raise TrimError(f"{name} must be positive, got {current:g} A")
    return current


def trim_code(i_mid, i_target=1.0e-6):
    i_mid = _current("mid-code current", i_mid)
    i_target = _current("target current", i_target)

    # Ties round up, so the code never depends on the float's even-odd rule.
    exact = (MID_GAIN * i_target / i_mid - FIXED_SHARE) / STEP_SHARE
    code = math.floor(exact + 0.5) if math.isfinite(exact) else exact

    # A part that needs a code outside the DAC cannot be trimmed, so the tester rejects it.
    if not 0 <= code <= LAST_CODE:
        raise TrimError(f"part rejected: mid-code current {i_mid:.4g} A needs code {code} ({exact:.2f}),"
                        f" outside 0 to {LAST_CODE}")
    return code


def code_bits(code):
    if isinstance(code, bool):
        raise TrimError(f"code must be an integer, got {code!r}")
    try:
        code = operator.index(code)
    except TypeError:
        raise TrimError(f"code must be an integer, got {code!r}") from None
    if not 0 <= code <= LAST_CODE:
        raise TrimError(f"code {code} lies outside 0 to {LAST_CODE}")
    return tuple((code >> bit) & 1 for bit in range(4))


def play_tester(read_current, i_target=1.0e-6):
    if not callable(read_current):
        raise TrimError("read_current must be callable with a code")
    i_target = _current("target current", i_target)

    i_mid = _current("IBTEST current at mid code", read_current(MID_CODE))
    code = trim_code(i_mid, i_target)
    i_trim = _current(f"IBTEST current at code {code}", read_current(code))

    error_pct = 100.0 * abs(i_trim - i_target) / i_target
    return TrimResult(code=code, i_mid=i_mid, i_trim=i_trim, error_pct=error_pct)
