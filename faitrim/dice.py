"""Dice: the model with the mismatch that transistor runs measured, calibrated, trimmed and swept."""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

from . import design, model, trim
from .measure import MeasureError, box_tc_ppm

DICE = 1000
SEED = 20261226
CALIBRATION_TEMPS = (-40.0, 27.0, 125.0)
TC_LIMIT = 15.0
OFFSET_LIMIT = 0.4e-3
# The trim search steps through temperature as the tc bench's sweep does.
TRIM_GRID = np.arange(design.T_RANGE[0], design.T_RANGE[1] + 0.5, 5.0)
SWEEP = np.arange(design.T_RANGE[0], design.T_RANGE[1] + 0.5, 1.0)
# draws of the DAC with unit bit errors, to scale them to the measured worst DNL
DNL_DRAWS = 4000


class DiceError(RuntimeError):
    pass


def read_rows(path, row):
    """The (where, value) pairs of one row of a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DiceError(f"{path} is missing: run the sign-off that writes it")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DiceError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DiceError(f"{path}: row {row} at {line['where']} has no number ({line['value']!r})") from None
            if not np.isfinite(value):
                raise DiceError(f"{path}: row {row} at {line['where']} is not finite")
            found.append((line["where"], value))
    if not found:
        raise DiceError(f"{path} has no row {row}")
    return found


def measured_sigmas(faitrim_values, npn_values):
    """Offset sigma (V), the DAC's worst DNL of each sample (LSB) and the npn delta VBE sigma (V)."""
    offset = [value for where, value in read_rows(faitrim_values, "pair_offset_sigma") if "sigma" in where]
    dvbe = [value for where, value in read_rows(npn_values, "npn_dvbe_sigma") if "sigma" in where]
    dnl = [value for where, value in read_rows(faitrim_values, "dac_dnl") if "sample" in where]
    if len(offset) != 1 or len(dvbe) != 1:
        raise DiceError("expected one sigma of the amplifier offset and one of the npn delta VBE at tt")
    if len(dnl) < 5:
        raise DiceError(f"only {len(dnl)} samples of the DAC's worst DNL")
    if offset[0] <= 0 or dvbe[0] <= 0 or min(dnl) < 0:
        raise DiceError("a measured sigma or DNL is not positive")
    return offset[0] * 1e-3, np.array(dnl), dvbe[0] * 1e-3


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise DiceError(f"{path} is missing: run the model bench at tt")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DiceError(f"{path} is not JSON: {error}") from None
    for key in ("temps", "vbe", "ln_ratio", "r3", "pwl_slope", "amplifier_offset", "offset_factor_by_temp",
                "dac_lsb", "dac_half_step", "dac_lsb_by_temp", "load_step_offset_by_temp"):
        if key not in parameters:
            raise DiceError(f"{path} has no {key}")
    return parameters


def dac_weights(unit_errors, sigma):
    """Bit weights in LSB: bit i is 2^i units, each with a relative error of the given sigma."""
    bits = np.arange(model.DAC_BITS)
    return 2.0 ** bits + sigma * np.sqrt(2.0 ** bits) * unit_errors


def worst_dnl(weights):
    """Largest |DNL| over the 64 codes against the average step, for each set of weights (last axis)."""
    codes = np.arange(2 ** model.DAC_BITS)
    levels = model.code_bits(codes, model.DAC_BITS) @ np.moveaxis(np.asarray(weights, dtype=float), -1, 0)
    steps = np.diff(levels, axis=0)
    average = (levels[-1] - levels[0]) / (len(codes) - 1)
    return np.abs(steps / average - 1).max(axis=0)


def unit_sigma(measured_worst, generator):
    """The unit sigma whose worst DNL has the median of the measured samples."""
    errors = generator.standard_normal((DNL_DRAWS, model.DAC_BITS))
    at_one = np.median(worst_dnl(dac_weights(errors, 1e-3)))
    if not at_one > 0:
        raise DiceError("the DAC draws give no DNL")
    return 1e-3 * float(np.median(measured_worst)) / at_one


def raw_offset(temp, parameters, random):
    """Amplifier offset at mid code: its own, plus a random part that drifts as a load threshold would."""
    p = parameters
    own = model.quadratic(p["temps"], p["amplifier_offset"], temp)
    drift = model.quadratic(p["temps"], p["load_step_offset_by_temp"], temp) / model.quadratic(
        p["temps"], p["load_step_offset_by_temp"], design.T_NOMINAL)
    return own + np.asarray(random)[..., None] * drift


def calibrated_offset(temp, t_cal, parameters, random, weights):
    """Offset at temp after a power-up calibration at t_cal, and the code that it chose."""
    p = parameters
    at_cal = raw_offset(t_cal, p, random)[..., 0]
    lsb = p["dac_lsb"] * model.quadratic(p["temps"], p["dac_lsb_by_temp"], t_cal)[0] / model.quadratic(
        p["temps"], p["dac_lsb_by_temp"], design.T_NOMINAL)[0]
    half = p["dac_half_step"] * lsb / p["dac_lsb"]
    code, _ = model.calibrate(at_cal, lsb, half, weights)
    correction = model.dac_correction(code, lsb, weights)
    ratio = model.quadratic(p["temps"], p["dac_lsb_by_temp"], temp) / model.quadratic(p["temps"], p["dac_lsb_by_temp"], t_cal)
    return raw_offset(temp, p, random) - correction * ratio, int(code)


def die_parameters(parameters, ratio_error):
    """The die's own emitter ratio, as ln(N) moved by its delta VBE error over VT at 27 C."""
    shift = ratio_error / float(model.thermal_voltage(design.T_NOMINAL))
    return parameters | {"ln_ratio": [value + shift for value in parameters["ln_ratio"]]}


def trim_die(die, random, weights, shapes):
    """Codes from the three-temperature trim, the die calibrated at power-up at each trim temperature."""
    temps = np.array(design.T_TRIM)
    readings = []
    for codes in trim.code_sets():
        row = []
        for temp in temps:
            offset, _ = calibrated_offset(temp, temp, die, random, weights)
            row.append(model.vref(temp, codes, die, offset=offset)[0])
        readings.append(row)
    fitted = trim.fit(temps, readings, shapes=shapes)
    codes, _ = trim.choose(fitted, grid=TRIM_GRID)
    return codes


def run(parameters, offset_sigma, dnl_samples, dvbe_sigma, dice=DICE, seed=SEED):
    """One record for each die and calibration temperature."""
    generator = np.random.default_rng(seed)
    sigma = unit_sigma(dnl_samples, generator)
    shapes = model.TrimShapes(parameters)
    records = []
    for index in range(dice):
        random = offset_sigma * generator.standard_normal()
        weights = dac_weights(generator.standard_normal(model.DAC_BITS), sigma)
        die = die_parameters(parameters, dvbe_sigma * generator.standard_normal())
        codes = trim_die(die, random, weights, shapes)
        for t_cal in CALIBRATION_TEMPS:
            offset, dac = calibrated_offset(SWEEP, t_cal, die, random, weights)
            curve = model.vref(SWEEP, codes, die, offset=offset)
            at_cal = float(np.interp(t_cal, SWEEP, offset))
            records.append({
                "die": index, "t_cal_c": t_cal, "k0": codes[0], "k1": codes[1], "k2": codes[2], "dac": dac,
                "offset_raw_27c_mv": float(raw_offset(design.T_NOMINAL, parameters, random)[0]) * 1e3,
                "offset_at_cal_mv": at_cal * 1e3,
                "offset_worst_mv": float(offset[np.argmax(np.abs(offset))]) * 1e3,
                "tc_ppm": box_tc_ppm(SWEEP, curve),
                "spread_mv": float(np.ptp(curve)) * 1e3,
            })
    return records, sigma


def summary(records, sources, sigmas):
    offset_sigma, unit, dvbe_sigma, _ = sigmas
    lines = [
        f"{len({r['die'] for r in records})} dice of the block model, seed {SEED}, each trimmed from "
        f"{', '.join(f'{t:g}' for t in design.T_TRIM)} C (calibrated at power-up at each) and then calibrated at "
        f"power-up at {', '.join(f'{t:g}' for t in CALIBRATION_TEMPS)} C in turn and swept from -40 to 125 C.",
        "Drawn: the amplifier offset (sigma %.4f mV, drifting as a mirror-load threshold step does in the loop), "
        "the DAC's bit weights (unit sigma %.4f %%, scaled to the median worst DNL of %d transistor samples) and "
        "the npn delta VBE (sigma %.4f mV, as a PTAT error)." % (offset_sigma * 1e3, unit * 100, sigmas[3], dvbe_sigma * 1e3),
        "Not drawn: resistor ratios, the PWL cells' knees and slopes, and VBE beyond delta VBE.",
        "Inputs: " + ", ".join(str(source) for source in sources),
        "",
    ]
    header = "%-10s %-22s %9s %9s %9s %9s %9s %8s" % ("t_cal", "figure", "mean", "sigma", "median|x|", "p99|x|", "max|x|", "yield")
    lines.append(header)
    for t_cal in CALIBRATION_TEMPS + (None,):
        chosen = [r for r in records if t_cal is None or r["t_cal_c"] == t_cal]
        label = "all" if t_cal is None else f"{t_cal:g} C"
        for name, limit, unit_name in (("tc_ppm", TC_LIMIT, "ppm/C"), ("offset_at_cal_mv", OFFSET_LIMIT * 1e3, "mV"),
                                       ("offset_worst_mv", OFFSET_LIMIT * 1e3, "mV")):
            values = np.array([r[name] for r in chosen])
            size = np.abs(values)
            passed = np.mean(size <= limit) * 100
            lines.append("%-10s %-22s %9.4f %9.4f %9.4f %9.4f %9.4f %7.2f%%" % (
                label, f"{name} ({unit_name})", values.mean(), values.std(), np.median(size),
                np.percentile(size, 99), size.max(), passed))
    lines += ["", f"Yield is the share within {TC_LIMIT:g} ppm/C (box TC from -40 to 125 C) or within "
              f"{OFFSET_LIMIT * 1e3:g} mV (offset magnitude). offset_at_cal is right after the power-up calibration, "
              "offset_worst the largest over the sweep that follows it."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m faitrim.dice")
    parser.add_argument("--parameters", required=True, help="model_parameters.json of a model bench run at tt")
    parser.add_argument("--values", required=True, help="values.csv of the faitrim sign-off")
    parser.add_argument("--npn-values", required=True, help="values.csv of the npn_array sign-off")
    parser.add_argument("--out", default="build/dice")
    parser.add_argument("--dice", type=int, default=DICE)
    arguments = parser.parse_args(argv)

    try:
        parameters = read_parameters(arguments.parameters)
        offset_sigma, dnl, dvbe_sigma = measured_sigmas(arguments.values, arguments.npn_values)
        records, unit = run(parameters, offset_sigma, dnl, dvbe_sigma, dice=arguments.dice)
    except (DiceError, model.ModelError, MeasureError, ValueError) as error:
        print(f"dice: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    with (out / "dice.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(records[0]))
        writer.writeheader()
        for record in records:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in record.items()})
    text = summary(records, [arguments.parameters, arguments.values, arguments.npn_values], (offset_sigma, unit, dvbe_sigma, len(dnl)))
    (out / "summary.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
