"""Three-temperature trim search for K0, K1 and K2.

We read VREF at three temperatures (one in each segment) at the start codes and at one step of
each code, fit the model's terms to the readings, and choose the codes whose predicted curve
has the smallest box spread from -40 to 125 C. The benches take the terms from the block model
(model.TrimShapes); RampShapes, sharp knees and a slope linear in code, is the analytic stand-in.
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


class RampShapes:
    """Analytic terms: VBE's T ln T curvature, a PTAT K0 step and ramps from fixed knees."""

    def __init__(self, start=design.START):
        self.start = tuple(start)

    def curvature(self, temp):
        return curvature(temp)

    def k0(self, temp, k0):
        ptat = kelvin(temp) / kelvin(design.T_NOMINAL)
        return (np.asarray(k0) - self.start[0])[..., None] * ptat

    def pwl(self, cell, temp, code, k0):
        return design.pwl_weight(np.asarray(code))[..., None] * ramp(temp, design.T_KNEE[cell])


@dataclass
class Fit:
    """The fitted curve: VREF = a + b x + c curvature + the K0 term + both PWL terms.

    Each term comes from the shapes, scaled by its gain. With RampShapes, k0_gain is V per K0
    code at 27 C and pwl_gain V/K per unit of design.pwl_weight; with the model's shapes they
    are near 1.
    """
    a: float
    b: float
    c: float
    k0_gain: float
    pwl_gain: tuple
    start: tuple
    shapes: object = None

    def __post_init__(self):
        if self.shapes is None:
            self.shapes = RampShapes(self.start)

    def predict(self, temp, k0, k1, k2):
        """VREF for codes (K0 one code, K1 and K2 any shape) at temp (last axis)."""
        temp = np.asarray(temp, dtype=float)
        x = temp - design.T_NOMINAL
        shapes = self.shapes
        cells = sum(self.pwl_gain[cell] * shapes.pwl(cell, temp, code, k0) for cell, code in enumerate((k1, k2)))
        return self.a + self.b * x + self.c * shapes.curvature(temp) + self.k0_gain * shapes.k0(temp, k0) + cells


def code_sets(start=design.START, step=design.STEP):
    """The start codes and one step of each code, in the order that fit() takes the readings."""
    sets = [tuple(start)]
    for index in range(3):
        codes = list(start)
        codes[index] += step[index]
        sets.append(tuple(codes))
    return sets


def gain(delta, shape, what):
    shape = np.asarray(shape, dtype=float)
    if not np.dot(shape, shape) > 0:
        raise ValueError(f"the {what} term does not move VREF at any trim temperature")
    return float(np.dot(delta, shape) / np.dot(shape, shape))


def fit(temps, readings, start=design.START, step=design.STEP, shapes=None):
    """Fit the curve to readings[set][temperature], for the code sets of code_sets()."""
    temps = np.asarray(temps, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if readings.shape != (4, len(temps)) or len(temps) != 3:
        raise ValueError(f"need 4 code sets at 3 temperatures, got {readings.shape}")
    if not np.all(np.isfinite(readings)):
        raise ValueError("a reading is not a finite number")
    shapes = RampShapes(start) if shapes is None else shapes
    base = readings[0]

    # PWL gains, each from the step of its own code
    gains = []
    for cell in range(2):
        code = start[cell + 1]
        shape = shapes.pwl(cell, temps, code + step[cell + 1], start[0]) - shapes.pwl(cell, temps, code, start[0])
        gains.append(gain(readings[cell + 2] - base, shape, f"PWL cell {cell + 1}"))

    # K0 gain; a K0 step also moves the thresholds, and with them the cells' part
    k0 = start[0] + step[0]
    moved = sum(gains[cell] * (shapes.pwl(cell, temps, start[cell + 1], k0) - shapes.pwl(cell, temps, start[cell + 1], start[0]))
                for cell in range(2))
    k0_gain = gain(readings[1] - base - moved, shapes.k0(temps, k0), "K0")

    pwl_part = sum(gains[cell] * shapes.pwl(cell, temps, start[cell + 1], start[0]) for cell in range(2))
    x = temps - design.T_NOMINAL
    matrix = np.column_stack([np.ones(3), x, shapes.curvature(temps)])
    a, b, c = np.linalg.solve(matrix, base - pwl_part)
    return Fit(float(a), float(b), float(c), k0_gain, tuple(gains), tuple(start), shapes)


def choose(model, grid=None, tie=1e-6, start=design.START):
    """The codes whose predicted curve has the smallest spread over the grid, and that spread in V.

    Where a code hardly matters, for instance a PWL cell whose segment stays inside the band that
    the other segments set, many codes give the same spread, and the first of them is an end of
    the range. Among the codes within tie of the smallest spread we therefore take the one nearest
    the middle of that plateau, where an error in the fitted shapes moves the curve least, and
    then the one nearest the start codes.
    """
    grid = np.arange(design.T_RANGE[0], design.T_RANGE[1] + 0.5, 1.0) if grid is None else np.asarray(grid)
    k1 = np.arange(2 ** design.BITS[1])
    k2 = np.arange(2 ** design.BITS[2])
    spreads = []
    for k0 in range(2 ** design.BITS[0]):
        curves = model.predict(grid, k0, k1[:, None], k2[None, :])
        spreads.append(curves.max(axis=-1) - curves.min(axis=-1))
    spreads = np.array(spreads)

    # plateau of the smallest spread, in codes scaled by their ranges
    scale = 2.0 ** np.asarray(design.BITS)
    codes = np.argwhere(spreads <= spreads.min() + tie)
    middle = np.abs((codes - codes.mean(axis=0)) / scale).sum(axis=1)
    codes = codes[middle <= middle.min() + 1e-9]
    distance = np.abs((codes - np.asarray(start)) / scale).sum(axis=1)
    chosen = tuple(int(code) for code in codes[np.argmin(distance)])
    return chosen, float(spreads[chosen])


def at_range_end(codes):
    """The names of codes that sit at an end of their range, which the review asks us to flag."""
    return [f"k{index}" for index, (code, bits) in enumerate(zip(codes, design.BITS)) if code in (0, 2 ** bits - 1)]


def every_code():
    return itertools.product(*(range(2 ** bits) for bits in design.BITS))
