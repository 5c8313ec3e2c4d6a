"""Datasheet plots from the sign-off run folders: VREF against temperature and the power-up transient."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import MeasureError, read_table  # noqa: E402

RUNS = Path("build/signoff/faitrim/spec")
CORNERS = ("tt", "slow_cold", "fast_hot")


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


def main():
    out = Path("doc")
    vref_temperature(out)
    power_up(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
