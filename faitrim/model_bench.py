"""model bench: block simulations, the trim search, and the model against the transistor sweep."""

import json
import sys

import numpy as np

from . import blocks, design, model, tc
from .measure import box_tc_ppm
from .ngspice import Bench

PARAMETERS = "model_parameters.json"
# raw offsets across the DAC's span, for the residual after calibration
OFFSET_SPAN = 10e-3
# the specification's limit on the offset after calibration
OFFSET_LIMIT = 0.4e-3


def offset_figures(parameters):
    """The residual offset right after a calibration at 27 C, and how it drifts from there."""
    p = parameters
    raw = np.linspace(-OFFSET_SPAN, OFFSET_SPAN, 2001)
    _, residual = model.calibrate(raw, p["dac_lsb"], p["dac_half_step"])
    correction = raw - residual

    # a 1 mV raw offset trimmed out at 27 C, then swept
    grid = np.arange(design.T_RANGE[0], design.T_RANGE[1] + 0.5, 1.0)
    _, left = model.calibrate(1e-3, p["dac_lsb"], p["dac_half_step"])
    drifted = model.offset_after_calibration(grid, 1e-3, 1e-3 - left, design.T_NOMINAL, p["temps"],
                                             p["load_step_offset_by_temp"], p["dac_lsb_by_temp"])
    return {
        "residual_offset_max_mv": float(np.abs(residual).max()) * 1e3,
        "correction_span_mv": float(np.ptp(correction)) * 1e3,
        "offset_drift_uv_per_mv": float(np.abs(drifted - left).max()) * 1e6,
        "vref_shift_at_offset_limit_mv": abs(p["offset_factor"]) * OFFSET_LIMIT * 1e3,
    }


def main():
    bench = Bench()
    parameters = blocks.all_parameters(bench)
    (bench.folder / PARAMETERS).write_text(json.dumps(parameters, indent=1))

    # trimmed codes, as the tc bench finds them, and the transistors swept at them
    codes, spread, _ = tc.search(bench, parameters)
    temps, swept, _ = tc.sweep(bench, codes)
    modelled = model.vref(temps, codes, parameters)
    error, index = model.largest_difference(modelled, swept)
    grid = np.arange(design.T_RANGE[0], design.T_RANGE[1] + 0.5, 1.0)
    fine = model.vref(grid, codes, parameters)

    print(f"k0 = {codes[0]}\nk1 = {codes[1]}\nk2 = {codes[2]}")
    print(f"vref_error_mv = {error * 1e3:.4f}")
    print(f"vref_error_temp_c = {temps[index]:g}")
    print(f"vref_error_mean_mv = {np.mean(modelled - swept) * 1e3:.4f}")
    print(f"model_spread_mv = {np.ptp(fine) * 1e3:.4f}")
    print(f"swept_spread_mv = {np.ptp(swept) * 1e3:.4f}")
    print(f"predicted_spread_mv = {spread * 1e3:.4f}")
    print(f"model_tc_ppm = {box_tc_ppm(grid, fine):.4f}")
    for name, value in (model.figures(parameters) | offset_figures(parameters)).items():
        print(f"{name} = {value:.6g}")
    print(f"pwl_fit_residual_na = {parameters['pwl_fit_residual'] * 1e9:.4f}")

    # noise, each block's share and the sum
    contributions = model.noise_contributions(parameters)
    frequency = parameters["noise"]["frequency"]
    for name, (gain, density) in contributions.items():
        print(f"noise_{name}_uvrms = {model.band_rms(frequency, gain * np.asarray(density)) * 1e6:.4f}")
    print(f"noise_uvrms = {model.noise_rms(parameters) * 1e6:.4f}")

    np.savetxt(bench.folder / "vref_model.txt", np.column_stack([temps, swept, modelled]),
               header="temp_c vref_transistors_v vref_model_v")
    return 0


if __name__ == "__main__":
    sys.exit(main())
