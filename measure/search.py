# ==============================================================================
# search.py  Tuning code nearest a target frequency
# ==============================================================================
"""Pick the tuning code whose centre frequency is nearest the target."""

import math
import numbers

from ._checks import positive_number
from .errors import MeasureError


def nearest_code(f0_by_code, target_hz):
    """Return (code, error in percent) for the f0 nearest target_hz; ties go to the lower code."""
    target_hz = positive_number("target_hz", target_hz)
    if not f0_by_code:
        raise MeasureError("no codes to choose from")

    best_code = None
    best_deviation = math.inf
    for code in sorted(f0_by_code):
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise MeasureError(f"code {code!r} is not an integer")
        f0 = positive_number(f"f0 of code {code}", f0_by_code[code])
        deviation = abs(f0 - target_hz) / target_hz

        # Deviations equal to rounding count as a tie, which the lower code
        # already holds because the codes are visited in ascending order.
        if deviation < best_deviation and not math.isclose(deviation, best_deviation, rel_tol=1e-12):
            best_code, best_deviation = code, deviation

    error_percent = (f0_by_code[best_code] - target_hz) / target_hz * 100.0
    return int(best_code), float(error_percent)


def bisect_code(f0_of, target_hz, lowest=0, highest=15):
    """Nearest code by bisection, for an f0 that rises with the code.

    f0_of(code) measures one code. Returns (code, error in percent, f0 of
    every code measured). Fails if the measured f0 does not rise with the code.
    """
    target_hz = positive_number("target_hz", target_hz)
    if not isinstance(lowest, numbers.Integral) or not isinstance(highest, numbers.Integral) or lowest >= highest:
        raise MeasureError(f"code range {lowest!r} to {highest!r} is not a range")
    measured = {}

    def f0(code):
        if code not in measured:
            measured[code] = positive_number(f"f0 of code {code}", f0_of(code))
        return measured[code]

    low, high = lowest, highest
    ends = f0(low), f0(high)
    if ends[0] < target_hz < ends[1]:
        while high - low > 1:
            middle = (low + high) // 2
            if f0(middle) < target_hz:
                low = middle
            else:
                high = middle

    codes = sorted(measured)
    for below, above in zip(codes, codes[1:]):
        if not measured[above] > measured[below]:
            raise MeasureError(f"f0 does not rise from code {below} to code {above}")
    code, error = nearest_code(measured, target_hz)
    return code, error, dict(measured)
