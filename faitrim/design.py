"""Design constants that the trim search and the model share."""

import numpy as np

T_NOMINAL = 27.0
T_RANGE = (-40.0, 125.0)
T_TRIM = (-40.0, 45.0, 125.0)
T_KNEE = (15.0, 70.0)

BITS = (8, 5, 5)
START = (128, 16, 16)
# K0 is stepped by 32 codes so that a mismatch sample trimmed far from 128 extrapolates its fitted
# gain little, because the K0 switches make a step slightly less than PTAT.
STEP = (32, 4, 4)


def pwl_weight(code):
    """Slope of a PWL cell against its K code, in units of the fitted gain."""
    return np.asarray(code, dtype=float) + 1.0
