"""Measurements on simulated waveforms and sweeps."""

import math
import re

import numpy as np

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MeasureError(ValueError):
    pass


def _finite_pair(x, y, least=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"x and y must be equal 1-D arrays, got {x.shape} and {y.shape}")
    if len(x) < least:
        raise MeasureError(f"need at least {least} points, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a point is not a finite number")
    return x, y


def box_tc_ppm(temps, vref, nominal=None):
    """Box-method temperature coefficient in ppm/C: the spread of VREF over the temperature span."""
    temps, vref = _finite_pair(temps, vref)
    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("the temperatures span no range")
    nominal = float(np.mean(vref)) if nominal is None else nominal
    if nominal <= 0:
        raise MeasureError("the nominal VREF must be positive")
    return (vref.max() - vref.min()) / (nominal * span) * 1e6


def settle_time(time, wave, start, tolerance, final=None):
    """Time from start until the wave enters and stays within tolerance (relative) of its final value."""
    time, wave = _finite_pair(time, wave)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    final = float(wave[-1]) if final is None else final
    band = abs(final) * tolerance
    outside = np.nonzero(np.abs(wave - final) > band)[0]
    if len(outside) == 0:
        return max(float(time[0]) - start, 0.0)
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the wave never settles within the run")
    # interpolate the crossing into the band after the last sample outside
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(wave[last] - final), abs(wave[last + 1] - final)
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1) if e0 != e1 else t1
    return float(crossing) - start


def largest(values):
    """The largest of named values, as (name, value); refuses an empty or non-finite set."""
    if not values:
        raise MeasureError("no values to compare")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    name = max(values, key=values.get)
    return name, values[name]


def read_values(text):
    """The 'name = number' lines of an ngspice log, last one of each name winning."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return values


def read_table(path, columns):
    """A wrdata file: pairs of (scale, value) columns, one pair per vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * columns or len(data) == 0:
        raise MeasureError(f"{path} has {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]
