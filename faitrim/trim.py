"""Three-temperature trim search for K0, K1 and K2.

We read VREF at three temperatures (one in each segment) at the start codes and at one step of
each code, fit the model's curve to the readings, and choose the codes whose predicted curve
has the smallest box spread from -40 to 125 C.
"""

import itertools
from dataclasses import dataclass

import numpy as np

from . import design


def kelvin(temp):
    return np.asarray(temp, dtype=float) + 273.15


def curvature(temp):
    """VBE's T ln T term, zero in value and slope at 27 C."""
    tk, t0 = kelvin(temp), kelvin(design.T_NOMINAL)
    return tk * np.log(tk / t0) - (tk - t0)


def ramp(temp, knee):
    return np.maximum(np.asarray(temp, dtype=float) - knee, 0.0)


@dataclass
class Fit:
    """The fitted curve: VREF = a + b x + c curvature + K0 term + both PWL segments."""
    a: float
    b: float
    c: float
    k0_gain: float          # V per K0 code at 27 C, proportional to absolute temperature
    pwl_gain: tuple         # V/K per unit of design.pwl_weight, for each cell
    start: tuple

    def predict(self, temp, k0, k1, k2):
        temp = np.asarray(temp, dtype=float)
        x = temp - design.T_NOMINAL
        k0_term = (np.asarray(k0) - self.start[0])[..., None] * self.k0_gain * kelvin(temp) / kelvin(design.T_NOMINAL)
        slopes = [self.pwl_gain[index] * design.pwl_weight(np.asarray(code))[..., None]
                  for index, code in enumerate((k1, k2))]
        return (self.a + self.b * x + self.c * curvature(temp) + k0_term
                + slopes[0] * ramp(temp, design.T_KNEE[0]) + slopes[1] * ramp(temp, design.T_KNEE[1]))


def code_sets(start=design.START, step=design.STEP):
    """The start codes and one step of each code, in the order that fit() takes the readings."""
    sets = [tuple(start)]
    for index in range(3):
        codes = list(start)
        codes[index] += step[index]
        sets.append(tuple(codes))
    return sets


def fit(temps, readings, start=design.START, step=design.STEP):
    """Fit the curve to readings[set][temperature], for the code sets of code_sets()."""
    temps = np.asarray(temps, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if readings.shape != (4, len(temps)) or len(temps) != 3:
        raise ValueError(f"need 4 code sets at 3 temperatures, got {readings.shape}")
    if not np.all(np.isfinite(readings)):
        raise ValueError("a reading is not a finite number")
    base = readings[0]

    ptat = kelvin(temps) / kelvin(design.T_NOMINAL)
    delta0 = readings[1] - base
    k0_gain = float(np.dot(delta0, ptat) / np.dot(ptat, ptat)) / step[0]

    gains = []
    for cell in range(2):
        shape = ramp(temps, design.T_KNEE[cell])
        if not np.any(shape > 0):
            raise ValueError("no trim temperature lies above the knee of PWL cell %d" % (cell + 1))
        weight = design.pwl_weight(start[cell + 1] + step[cell + 1]) - design.pwl_weight(start[cell + 1])
        delta = readings[cell + 2] - base
        gains.append(float(np.dot(delta, shape) / np.dot(shape, shape)) / weight)

    pwl_part = sum(gains[cell] * design.pwl_weight(start[cell + 1]) * ramp(temps, design.T_KNEE[cell]) for cell in range(2))
    x = temps - design.T_NOMINAL
    matrix = np.column_stack([np.ones(3), x, curvature(temps)])
    a, b, c = np.linalg.solve(matrix, base - pwl_part)
    return Fit(float(a), float(b), float(c), k0_gain, tuple(gains), tuple(start))


def choose(model, grid=None):
    """The codes whose predicted curve has the smallest spread over the grid, and that spread in V."""
    grid = np.arange(design.T_RANGE[0], design.T_RANGE[1] + 0.5, 1.0) if grid is None else np.asarray(grid)
    k1 = np.arange(2 ** design.BITS[1])
    k2 = np.arange(2 ** design.BITS[2])
    best = (np.inf, None)
    for k0 in range(2 ** design.BITS[0]):
        curves = model.predict(grid, np.full((len(k1), len(k2)), k0), k1[:, None], k2[None, :])
        spread = curves.max(axis=-1) - curves.min(axis=-1)
        where = np.unravel_index(np.argmin(spread), spread.shape)
        if spread[where] < best[0]:
            best = (float(spread[where]), (k0, int(k1[where[0]]), int(k2[where[1]])))
    return best[1], best[0]


def at_range_end(codes):
    """The names of codes that sit at an end of their range, which the review asks us to flag."""
    return [f"k{index}" for index, (code, bits) in enumerate(zip(codes, design.BITS)) if code in (0, 2 ** bits - 1)]


def every_code():
    return itertools.product(*(range(2 ** bits) for bits in design.BITS))
