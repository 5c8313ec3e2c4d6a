"""Design constants that the trim search and the model share."""

import numpy as np

T_NOMINAL = 27.0
T_RANGE = (-40.0, 125.0)
T_TRIM = (-40.0, 45.0, 125.0)
T_KNEE = (15.0, 70.0)

BITS = (6, 5, 5)
START = (32, 16, 16)
STEP = (4, 4, 4)


def pwl_weight(code):
    """Slope of a PWL cell against its K code, in units of the fitted gain."""
    return np.asarray(code, dtype=float) + 1.0
