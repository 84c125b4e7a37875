# ==============================================================================
# levels.py  Logic levels of code pins from ngspice measures
# ==============================================================================
"""Read .meas results and turn sampled code-pin voltages into codes."""

import math
import re

from measure.errors import MeasureError

# An output counts as a logic level within 10% of a rail.
RAIL_SHARE = 0.1

MEAS_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def read_measures(text, names):
    """Values of the named measures in an ngspice log. Fails on a missing or failed one."""
    values = {}
    for line in text.splitlines():
        match = MEAS_LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"measure {name} reads {value!r}") from None
        if not math.isfinite(number):
            raise MeasureError(f"measure {name} is {value}")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("no result for " + ", ".join(missing))
    return values


def level(volts, vdd):
    """0 or 1 for a voltage within RAIL_SHARE of a rail, else a failure."""
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(volts)):
        raise MeasureError(f"level of {volts} V against a {vdd} V supply")
    if volts <= RAIL_SHARE * vdd:
        return 0
    if volts >= (1 - RAIL_SHARE) * vdd:
        return 1
    raise MeasureError(f"{volts:.3f} V is no logic level on a {vdd} V supply")


def code(bits, vdd):
    """Code from the voltages of its pins, least significant first."""
    if not bits:
        raise MeasureError("no code pins")
    return sum(level(volts, vdd) << index for index, volts in enumerate(bits))
