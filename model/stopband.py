# ==============================================================================
# stopband.py  Stop-band limits of the two-loop CCTA biquad
# ==============================================================================
"""Stop-band levels and LP DC gain from the CCTA Z-node conductances.

The equations are those of sections 3.1 to 3.3 of "Study of Practical Problems
in Two-Loop CCTA Based Biquad: Finite Attenuations in Stop Bands". Every level
is 20 log10 of the magnitude, not referred to the BP peak.
"""

import math

from measure._checks import finite_number, positive_number
from measure.errors import MeasureError


def _conductance(name, value):
    value = finite_number(name, value)
    if value < 0.0:
        raise MeasureError(f"{name} must not be negative, got {value}")
    return value


def _db(ratio):
    # An ideal node (G_p = 0) gives a zero transfer, so minus infinity is returned.
    if ratio == 0.0:
        return -math.inf
    return 20.0 * math.log10(ratio)


def floors(gm1, gm2, gm3, gp1, gp2, gp3):
    """BP and HP as f goes to 0, LP at DC and HP as f goes to infinity, in dB."""
    gm1 = positive_number("gm1", gm1)
    gm2 = positive_number("gm2", gm2)
    gm3 = positive_number("gm3", gm3)
    gp1 = _conductance("gp1", gp1)
    gp2 = _conductance("gp2", gp2)
    gp3 = _conductance("gp3", gp3)

    # eq. 6 at s = 0, times C_1 C_2 (g_m3 + G_p3)
    d0 = gm3 * (gp1 * gp2 + gm1 * gp2 + gm1 * gm2) + gp1 * gp2 * gp3
    if not 0.0 < d0 < math.inf:
        raise MeasureError(f"denominator {d0} is out of the range of a float")

    return {
        "bp": _db(gm1 * gm3 * gp2 / d0),         # eq. 14
        "hp": _db(gm3 * gp1 * gp2 / d0),         # eq. 11
        "lp_dc": _db(gm1 * gm2 * gm3 / d0),      # eq. 16
        "hp_hf": _db(gm3 / (gm3 + gp3)),         # eq. 10
    }
