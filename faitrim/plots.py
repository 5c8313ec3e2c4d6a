"""Datasheet plots from the sign-off run folders and the model's dice."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import MeasureError, read_table  # noqa: E402

RUNS = Path("build/signoff/faitrim/spec")
DICE = Path("build/dice/dice.csv")
CORNERS = ("tt", "slow_cold", "fast_hot")


def corner_tables(bench, name, columns):
    """The wrdata table of a bench at each corner that has one."""
    tables = {}
    for corner in CORNERS:
        path = RUNS / bench / corner / name
        if path.exists():
            tables[corner] = read_table(path, columns)
    if not tables:
        raise MeasureError(f"no {name} under {RUNS / bench}: run signoff first")
    return tables


def log_axes(title, ylabel):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.set_xscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    return figure, axes


def vref_temperature(out):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    found = 0
    for corner in CORNERS:
        data = RUNS / "tc" / corner / "vref_trimmed.txt"
        if not data.exists():
            continue
        temps, vref = np.loadtxt(data, unpack=True)
        axes.plot(temps, (vref - vref.mean()) * 1e3, marker=".", label=corner)
        found += 1
    if not found:
        raise MeasureError(f"no trimmed sweep under {RUNS / 'tc'}: run signoff first")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF - mean (mV)")
    axes.set_title("Trimmed VREF against temperature (core drawn)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "vref_temperature.png")


def power_up(out):
    data = RUNS / "settle" / "tt" / "settle.txt"
    if not data.exists():
        raise MeasureError(f"{data} is missing: run signoff first")
    time, (vref, ready, current) = read_table(data, 3)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=100)
    top.plot(time * 1e6, vref)
    top.set_ylabel("VREF (V)")
    top.set_ylim(0, 1.6)
    top.grid(True, alpha=0.3)
    top.set_title("Power-up with calibration at tt (core drawn)")
    bottom.plot(time * 1e6, ready)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "power_up.png")


def psrr(out):
    figure, axes = log_axes("PSRR from VDDA to VREF, 5 pF (core extracted)", "PSRR (dB)")
    for corner, (frequency, (gain,)) in corner_tables("psrr", "psrr_curve.txt", 1).items():
        axes.plot(frequency, -gain, label=corner)
    axes.axhline(50, color="grey", linestyle="--", linewidth=0.8)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "psrr.png")


def loop_gain(out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=100)
    for corner, (frequency, (gain, phase)) in corner_tables("loop", "loop_curve.txt", 2).items():
        top.semilogx(frequency, gain, label=corner)
        bottom.semilogx(frequency, phase, label=corner)
    top.axhline(0, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_title("Loop gain with 5 pF on VREF (core extracted)")
    top.legend()
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loop_gain.png")


def noise_density(out):
    figure, axes = log_axes("Output noise density of VREF (.noise, core extracted)", "noise (nV/rtHz)")
    axes.set_yscale("log")
    for corner, (frequency, (density,)) in corner_tables("noise", "noise_curve.txt", 1).items():
        axes.plot(frequency, density * 1e9, label=corner)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "noise_density.png")


def dice_offset(out):
    if not DICE.exists():
        raise MeasureError(f"{DICE} is missing: run make dice first")
    with DICE.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{DICE} has no dice")
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for t_cal in sorted({float(row["t_cal_c"]) for row in rows}):
        values = [float(row["offset_at_cal_mv"]) for row in rows if float(row["t_cal_c"]) == t_cal]
        axes.hist(values, bins=40, range=(-0.4, 0.4), histtype="step", label=f"calibrated at {t_cal:g} C")
    axes.set_xlabel("offset after calibration (mV)")
    axes.set_ylabel("dice")
    axes.set_title(f"Offset after calibration, {len({row['die'] for row in rows})} dice (model)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out / "dice_offset.png")


def main():
    out = Path("doc")
    try:
        for plot in (vref_temperature, power_up, psrr, loop_gain, noise_density, dice_offset):
            plot(out)
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
