import json

import numpy as np
import pytest

from faitrim import blocks, design, dice, model, trim
from faitrim.measure import MeasureError, box_tc_ppm
from faitrim.model import ModelError
from faitrim.ngspice import SimulationError

TEMPS = [-40.0, 45.0, 125.0]
VT_27 = 1.380649e-23 * 300.15 / 1.602176634e-19


def synthetic(**changes):
    """Block readings of a core with flat resistors, an exact T ln T VBE and no base current to speak of."""
    ptat = [float(model.kelvin(t) / model.kelvin(27.0)) for t in TEMPS]
    codes = np.arange(32)
    slope = np.tile(0.5e-6 * (codes + 1) / 16, (3, 1))
    parameters = {
        "temps": TEMPS,
        "vbe": [float(model.vbe_curve(t, 0.94, 0.65, 3.0)) for t in TEMPS],
        "ln_ratio": [np.log(8.0)] * 3,
        "collector_current": [5e-6 * scale for scale in ptat],
        "base_current_q1": [1e-15] * 3,
        "base_current_q2": [1e-15] * 3,
        "base_current": [2e-15] * 3,
        "r3": [10.8e3] * 3,
        "r5": [30e3] * 3,
        "r4_zero": [400.0] * 3,
        "r4_steps": [[47.0 * 2 ** bit for bit in range(8)]] * 3,
        "rd1": [50e3] * 3, "rd2": [200e3] * 3, "rd3": [20e3] * 3, "rd4": [90e3] * 3,
        "rl": [120e3] * 3,
        "pwl_slope": [slope.tolist(), slope.tolist()],
        "pwl_knee": [np.zeros((3, 32)).tolist()] * 2,
        "pwl_width": [np.full((3, 32), 1e-3).tolist()] * 2,
        "amplifier_offset": [0.0] * 3,
        "offset_factor": -0.75,
        "offset_factor_by_temp": [-0.75] * 3,
        "dac_lsb": 0.34e-3,
        "dac_half_step": 0.17e-3,
        "dac_lsb_by_temp": [0.34e-3] * 3,
        "load_step_offset_by_temp": [1.0e-3] * 3,
        "vb_injection": [0.0] * 3,
    }
    return parameters | changes


# physics

def test_thermal_voltage_at_27c():
    assert model.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_curvature_term_is_zero_at_27c_and_negative_either_side():
    assert model.curvature_term(27.0, 3.5) == pytest.approx(0.0, abs=1e-15)
    hot = model.curvature_term(127.0, 3.5)
    assert hot == pytest.approx(-3.5 * model.thermal_voltage(127.0) * np.log(400.15 / 300.15), rel=1e-12)
    # VT ln(T/Tr) changes sign at Tr, and so does the term
    assert model.curvature_term(-40.0, 3.5) > 0 > hot


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]])
def test_vbe_fit_recovers_its_curve_in_any_order(order):
    temps = np.array([-40.0, 45.0, 125.0])[order]
    vbe = model.vbe_curve(temps, 1.17, 0.65, 3.5)
    assert model.fit_vbe_curve(temps, vbe) == pytest.approx((1.17, 0.65, 3.5), rel=1e-9)


def test_vbe_fit_refuses_two_equal_temperatures_and_a_missing_reading():
    with pytest.raises(ModelError):
        model.fit_vbe_curve([27.0, 27.0, 125.0], [0.67, 0.67, 0.54])
    with pytest.raises(ModelError):
        model.fit_vbe_curve([-40.0, 27.0, 125.0], [0.76, float("nan"), 0.54])
    with pytest.raises(ModelError):
        model.fit_vbe_curve([-40.0, 27.0, 125.0], [0.76, 0.67])


def test_vbe_rises_by_vt_ln2_for_twice_the_current():
    assert model.vbe_at_current(0.7, 27.0, 2e-6, 1e-6) - 0.7 == pytest.approx(VT_27 * np.log(2), rel=1e-4)
    assert model.vbe_at_current(0.7, 27.0, 1e-6, 2e-6) - 0.7 == pytest.approx(-VT_27 * np.log(2), rel=1e-4)


def test_delta_vbe_of_eight_units_at_27c():
    assert model.delta_vbe(27.0, np.log(8.0)) == pytest.approx(53.78e-3, rel=1e-3)


def test_quadratic_is_exact_for_a_parabola_and_log_quadratic_for_an_exponential():
    curve = lambda t: 1.0 + 2e-3 * t - 3e-5 * t ** 2
    temps = np.array([-10.0, 60.0, 100.0])
    assert model.quadratic(TEMPS, curve(np.array(TEMPS)), temps) == pytest.approx(curve(temps), rel=1e-12)
    growth = lambda t: 1e-9 * np.exp(0.02 * t)
    assert model.log_quadratic(TEMPS, growth(np.array(TEMPS)), temps) == pytest.approx(growth(temps), rel=1e-9)
    with pytest.raises(ModelError):
        model.quadratic([27.0, 27.0, 125.0], [1.0, 1.0, 2.0], 50.0)
    with pytest.raises(ModelError):
        model.log_quadratic(TEMPS, [1e-9, -1e-9, 2e-9], 50.0)


def test_knee_widths_stay_positive_between_the_block_temperatures():
    # a sharp knee at -40 C and softer ones above: the plain quadratic dips below zero near -20 C
    widths = [[0.05e-3], [2e-3], [10e-3]]
    assert model.quadratic(TEMPS, widths, -20.0)[0, 0] < 0
    carried = model.pwl_table(TEMPS, widths, np.array([-40.0, -20.0, 45.0, 125.0]), 0, positive=True)
    assert carried[0] == pytest.approx(0.05e-3, rel=1e-9) and carried[3] == pytest.approx(10e-3, rel=1e-9)
    assert 0.05e-3 < carried[1] < 2e-3
    with pytest.raises(ModelError):
        model.pwl_table(TEMPS, [[0.0], [2e-3], [10e-3]], 0.0, 0, positive=True)


def test_resistor_deck_drives_the_k0_string_with_the_string_current(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    levels = [{"e2": 0.32, "e": 0.28, "a": 0.23, "vref": 1.2, "load_drop": 0.6, "string": 7.4e-6},
              {"e2": 0.41, "e": 0.35, "a": 0.29, "vref": 1.2, "load_drop": 0.6, "string": 9.9e-6}]
    deck = blocks.resistor_deck(levels, temps=(-40.0, 27.0))
    assert "alter ik0top dc = 7.400000e-06" in deck and "alter ik0top dc = 9.900000e-06" in deck
    assert "vk0top" not in deck
    assert "let res_r4_zero_1 = (v(k0_top) - 0.290000) / 9.900000e-06" in deck
    assert "let res_r4_bit7_0 = (v(k0_top) - 0.230000) / 7.400000e-06" in deck


def test_k0_resistance_adds_the_steps_of_its_set_bits():
    steps = np.array([10.0 * 2 ** bit for bit in range(8)])
    assert model.k0_resistance(0, 400.0, steps) == pytest.approx(400.0)
    assert model.k0_resistance(129, 400.0, steps) == pytest.approx(400.0 + 10.0 + 1280.0)
    with pytest.raises(ModelError):
        model.k0_resistance(256, 400.0, steps)


def test_ptat_and_divider_gains():
    assert model.ptat_gain(10e3, 5e3, 25e3) == pytest.approx(6.0)
    assert model.divider_gain(50e3, 200e3, 20e3, 80e3) == pytest.approx(1.1666666667)


# PWL cells

def test_pwl_segment_slope_and_its_sign():
    excess = np.array([0.05, 0.10])
    up = model.pwl_current(excess, 1e-6, 2e-3, 1e-3)
    assert (up[1] - up[0]) / 0.05 == pytest.approx(1e-6, rel=1e-6)
    down = model.pwl_current(excess, -1e-6, 2e-3, 1e-3)
    assert (down[1] - down[0]) / 0.05 == pytest.approx(-1e-6, rel=1e-6)
    # well below the knee the cell is off, and at the knee it gives slope * width * ln 2
    assert model.pwl_current(-0.05, 1e-6, 2e-3, 1e-3) < 1e-27
    assert model.pwl_current(2e-3, 1e-6, 2e-3, 1e-3) == pytest.approx(1e-9 * np.log(2))


def test_knee_fit_recovers_a_cell_and_refuses_a_falling_one():
    excess = np.arange(*blocks.PWL_SWEEP)
    current = model.pwl_current(excess, 0.4e-6, -6e-3, 4e-3)
    slope, knee, width, residual = blocks.fit_knee(excess, current)
    assert (slope, knee, width) == pytest.approx((0.4e-6, -6e-3, 4e-3), rel=1e-4)
    assert residual < 1e-12
    with pytest.raises(ModelError):
        blocks.fit_knee(excess, -current)
    with pytest.raises(ModelError):
        blocks.fit_knee(excess, current[:-1])


def test_a_cell_adds_its_slope_at_vref_above_its_knee():
    parameters = synthetic()
    hot = np.array([100.0, 120.0])
    without = model.vref(hot, design.START, parameters, offset=None, cells=(False, False))
    with_cell = model.vref(hot, design.START, parameters, offset=None, cells=(True, False))
    added = np.diff(with_cell - without)[0] / 20.0

    # node A less its tap, with the cell off, gives the cell's excess slope
    state = model.core(hot, design.START, parameters, cells=(False, False))
    excess = np.diff(state["node_a"] - state["taps"][0])[0] / 20.0
    slope = 0.5e-6 * (design.START[1] + 1) / 16
    expected = model.divider_gain(50e3, 200e3, 20e3, 90e3) * 30e3 * slope * excess
    assert added == pytest.approx(expected, rel=0.1)
    assert added > 0

    falling = synthetic(pwl_slope=[(-np.array(parameters["pwl_slope"][0])).tolist()] * 2)
    turned = model.vref(hot, design.START, falling, offset=None, cells=(True, False))
    assert np.diff(turned - without)[0] / 20.0 < 0


def test_vref_of_the_core_from_its_equations():
    parameters = synthetic()
    temps = np.array([-40.0, 27.0, 125.0])
    vt = model.thermal_voltage(temps)
    emitter = vt * np.log(8.0) / 10.8e3
    r4 = 400.0 + 47.0 * 128
    vbe = model.vbe_curve(temps, 0.94, 0.65, 3.0) + vt * np.log(emitter / (5e-6 * model.kelvin(temps) / 300.15))
    expected = (1 + 50e3 / 310e3) * (vbe + 2 * emitter * (r4 + 30e3))
    got = model.vref(temps, design.START, parameters, offset=None, cells=(False, False))
    assert got == pytest.approx(expected, abs=2e-6)


# amplifier offset

def test_offset_factor_from_its_equation():
    vt = model.thermal_voltage(27.0)
    factor = model.offset_to_vref_factor(27.0, np.log(8.0), 10.8e3, 6e3, 30e3, 5e-6, 120e3, 1.16)
    by_hand = -1.16 * vt * (1 + 1 / np.log(8.0) + 36e3 / 10.8e3 * (2 + np.log(8.0))) / 0.6
    assert factor == pytest.approx(by_hand, rel=1e-12)
    assert factor == pytest.approx(-0.74, abs=0.03)
    # twice the drop across the load halves it
    assert model.offset_to_vref_factor(27.0, np.log(8.0), 10.8e3, 6e3, 30e3, 5e-6, 240e3, 1.16) == pytest.approx(factor / 2)


def test_an_offset_moves_vref_by_the_factor():
    parameters = synthetic()
    base = model.vref(27.0, design.START, parameters, offset=0.0)
    moved = model.vref(27.0, design.START, parameters, offset=1e-3)
    assert (moved - base)[0] == pytest.approx(-0.75e-3, rel=1e-9)


@pytest.mark.parametrize("offset, code", [(3.3, 35), (3.7, 36), (-3.3, 29), (-3.7, 28), (0.0, 32), (40.0, 63), (-40.0, 0)])
def test_calibration_rounds_to_the_nearest_code(offset, code):
    lsb = 0.34e-3
    found, residual = model.calibrate(offset * lsb, lsb, lsb / 2)
    assert int(found) == code
    if abs(offset) < 31:
        assert abs(residual) <= lsb / 2 + 1e-12


def test_calibration_leaves_at_most_half_a_step_across_the_span():
    lsb = 0.34e-3
    offsets = np.linspace(-10e-3, 10e-3, 4001)
    _, residual = model.calibrate(offsets, lsb, lsb / 2)
    assert np.abs(residual).max() <= lsb / 2 + 1e-12


def test_calibration_refuses_a_dac_that_moves_nothing():
    with pytest.raises(ModelError):
        model.calibrate(1e-3, 0.0, 0.1e-3)
    with pytest.raises(ModelError):
        model.dac_correction(32, 0.34e-3, np.ones(5))


def test_offset_after_calibration_follows_each_drift():
    temps = [-40.0, 45.0, 125.0]
    flat = [1.0, 1.0, 1.0]
    assert model.offset_after_calibration(125.0, 2e-3, 1.9e-3, 27.0, temps, flat, flat) == pytest.approx(0.1e-3)
    # the raw offset falls by a quarter to 125 C while the correction stays
    falling = [1.0 + 0.25 * 67 / 165, 1.0 - 0.25 * 18 / 165, 0.75]
    got = model.offset_after_calibration(125.0, 2e-3, 1.9e-3, -40.0, temps, falling, flat)
    assert got == pytest.approx(2e-3 * 0.75 / falling[0] - 1.9e-3, rel=1e-9)


# noise

def test_band_rms_of_white_and_flicker_densities():
    frequency = np.logspace(-1, 1, 21)
    white = np.full_like(frequency, 1e-6)
    assert model.band_rms(frequency, white) == pytest.approx(1e-6 * np.sqrt(9.9), rel=5e-3)
    flicker = 1e-6 / np.sqrt(frequency)
    assert model.band_rms(frequency, flicker) == pytest.approx(1e-6 * np.sqrt(np.log(100)), rel=1e-9)


def test_output_noise_adds_powers():
    density = model.output_noise([1.0, 2.0], [(3.0, [1.0, 1.0]), (4.0, [1.0, 1.0])])
    assert density == pytest.approx([5.0, 5.0])


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(0, 1, 11), np.ones(11)),
    (np.logspace(-1, 1, 21)[::-1], np.ones(21)),
    (np.logspace(-1, 1, 21), np.r_[np.ones(20), np.nan]),
    (np.logspace(-1, 1, 21), np.ones(20)),
])
def test_band_rms_refuses_garbled_readings(frequency, density):
    with pytest.raises(ModelError):
        model.band_rms(frequency, density)


# comparisons

def test_largest_difference_in_both_orders():
    first = np.array([1.0, 2.0, 3.0])
    second = np.array([1.1, 2.5, 2.9])
    assert model.largest_difference(first, second) == pytest.approx((0.5, 1))
    assert model.largest_difference(first[::-1], second[::-1]) == pytest.approx((0.5, 1))
    assert model.largest_difference(second, first) == pytest.approx((0.5, 1))
    with pytest.raises(ModelError):
        model.largest_difference(first, second[:2])
    with pytest.raises(ModelError):
        model.largest_difference(first, [1.0, float("nan"), 3.0])


def test_box_tc_of_a_known_parabola():
    temps = np.arange(-40.0, 125.5, 1.0)
    curve = 1.2 - 2e-7 * (temps - 42.5) ** 2
    spread = 2e-7 * (82.5 ** 2 - 0.5 ** 2)
    assert model.box_spread(curve) == pytest.approx(spread, rel=1e-9)
    assert box_tc_ppm(temps, curve) == pytest.approx(spread / (np.mean(curve) * 165) * 1e6, rel=1e-9)


# trim terms from the model

def test_the_trim_fit_takes_the_models_terms_with_unit_gains():
    parameters = synthetic()
    shapes = model.TrimShapes(parameters)
    temps = np.array(design.T_TRIM)
    readings = [model.vref(temps, codes, parameters, offset=None) for codes in trim.code_sets()]
    fitted = trim.fit(temps, readings, shapes=shapes)
    assert fitted.k0_gain == pytest.approx(1.0, abs=0.01)
    assert fitted.pwl_gain == pytest.approx((1.0, 1.0), abs=0.01)
    codes, spread = trim.choose(fitted, grid=np.arange(-40.0, 126.0, 5.0))
    truth = model.vref(np.arange(-40.0, 126.0, 5.0), codes, parameters, offset=None)
    assert spread == pytest.approx(np.ptp(truth), abs=5e-6)


def test_a_code_that_changes_nothing_stays_at_its_start():
    # cell 2 adds nothing, so every K2 gives the same curve; the search must not run to code 0
    flat = trim.Fit(1.2, -1.0e-5, -1.4e-4, 2.0e-4, (0.9e-6, 0.0), design.START)
    codes, spread = trim.choose(flat, grid=np.arange(-40.0, 126.0, 5.0))
    assert codes[2] == design.START[2]
    assert spread == pytest.approx(np.ptp(flat.predict(np.arange(-40.0, 126.0, 5.0), *codes)), rel=1e-9)


class DeadBelowTen(trim.RampShapes):
    # cell 2 adds nothing up to code 10
    def pwl(self, cell, temp, code, k0):
        if cell == 0:
            return super().pwl(cell, temp, code, k0)
        return np.maximum(np.asarray(code) - 10, 0)[..., None] * trim.ramp(temp, design.T_KNEE[1])


def test_a_plateau_that_reaches_a_range_end_gives_its_middle():
    grid = np.arange(-40.0, 126.0, 5.0)
    fitted = trim.Fit(1.2, -1.0e-5, -1.4e-4, 2.0e-4, (0.9e-6, -1.0e-7), design.START, DeadBelowTen(design.START))
    codes, spread = trim.choose(fitted, grid=grid)
    assert codes[2] == 5
    assert spread == pytest.approx(np.ptp(fitted.predict(grid, codes[0], codes[1], 0)), abs=1e-12)
    assert spread < np.ptp(fitted.predict(grid, codes[0], codes[1], 11))


# block readings

def test_instance_lines_read_the_core_netlist():
    tokens = blocks.instance_lines()
    assert tokens["xr3"][1:3] == ["e2", "e"]
    assert sorted(name for name in tokens if name.startswith("xk0_")) == [f"xk0_{bit}" for bit in range(8)]
    # the MSB at the emitter node, the LSB, whose switch is widest, at node A
    assert tokens["xk0_7"][1] == "e" and tokens["xk0_0"][2] == "a"
    assert tokens["xrg0"][1:3] == ["k0b_0", "k0g_0"] and tokens["xk0_0"][4] == "k0g_0"
    assert blocks.placed(tokens["xr5"], {"a": "top", "vss": "0"}, tag="noise").split()[:4] == ["xr5_noise", "top", "0", "0"]


def test_npn_readings_that_are_missing_fail():
    values = {f"npn_{name}_{index}": 1e-6 for name in ("vbe", "dvbe", "ic1", "ic2", "ib", "ie") for index in range(3)}
    del values["npn_dvbe_1"]
    with pytest.raises(SimulationError):
        blocks.npn_parameters(values)


def loop_results(low, high):
    """Settled loop points as tc.settled_points returns them, with offsets in mV."""
    offsets = {"mid": 0.0, "half": 0.1, "low": low, "high": high, "step": 1.5}
    results = {}
    for index in range(3):
        for name, offset in offsets.items():
            vref = 1.2 - 0.75e-3 * offset
            results[f"loop_{name}_{index}"] = {"vref": vref, "cp": 2.7 + offset * 1e-3, "cn": 2.7}
    return results


def test_loop_readings_give_the_dac_step_and_the_offset_factor():
    read = blocks.loop_parameters(loop_results(10.0, -10.0))
    assert read["dac_lsb"] == pytest.approx(20e-3 / 63)
    assert read["dac_half_step"] == pytest.approx(0.1e-3)
    assert read["offset_factor"] == pytest.approx(-0.75)
    assert read["amplifier_offset"] == pytest.approx([0.0] * 3, abs=1e-12)


def test_loop_readings_with_a_dac_the_wrong_way_or_a_point_missing_fail():
    with pytest.raises(ModelError):
        blocks.loop_parameters(loop_results(-10.0, 10.0))
    results = loop_results(10.0, -10.0)
    del results["loop_step_2"]
    with pytest.raises(SimulationError):
        blocks.loop_parameters(results)


def write_sweeps(folder, slope, knee, width, skip=None):
    excess = np.arange(*blocks.PWL_SWEEP)
    for index in range(3):
        for code in range(32):
            if (index, code) == skip:
                continue
            current = model.pwl_current(excess, slope * (code + 1), knee, width)
            np.savetxt(folder / f"pwl_{index}_{code}.txt", np.column_stack([excess, current, excess, 2 * current]))


def test_pwl_sweeps_give_each_cell_its_slope_against_code(tmp_path):
    write_sweeps(tmp_path, 0.03e-6, -5e-3, 3e-3)
    read = blocks.pwl_parameters(tmp_path)
    slope = np.array(read["pwl_slope"])
    assert slope[0, 1, 31] == pytest.approx(0.96e-6, rel=1e-4)
    assert slope[1, 1, 31] == pytest.approx(1.92e-6, rel=1e-4)
    assert np.array(read["pwl_knee"])[0, 2, 0] == pytest.approx(-5e-3, rel=1e-3)
    assert read["pwl_fit_residual"] < 1e-12


def test_a_missing_pwl_sweep_fails(tmp_path):
    write_sweeps(tmp_path, 0.03e-6, -5e-3, 3e-3, skip=(2, 17))
    with pytest.raises(MeasureError):
        blocks.pwl_parameters(tmp_path)


def test_noise_readings_of_other_frequencies_fail(tmp_path):
    np.savetxt(tmp_path / "noise_q1.txt", np.column_stack([[0.1, 1.0], [1e-8, 1e-9]]))
    np.savetxt(tmp_path / "noise_q2.txt", np.column_stack([[0.1, 2.0], [1e-8, 1e-9]]))
    with pytest.raises(ModelError):
        blocks.noise_parameters(tmp_path, ["q1", "q2"])


# dice

def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},mV,schematic\n" for row, where, value in rows))


def test_dice_read_the_measured_sigmas(tmp_path):
    faitrim_values, npn_values = tmp_path / "faitrim.csv", tmp_path / "npn.csv"
    write_values(faitrim_values, [("pair_offset_sigma", '"tt, sigma of 20 samples"', 1.4)]
                 + [("dac_dnl", f"tt sample {index}", 0.1 + 0.01 * index) for index in range(1, 11)])
    write_values(npn_values, [("npn_dvbe_sigma", '"tt, sigma of 20 samples"', 1.3)])
    offset, dnl, dvbe = dice.measured_sigmas(faitrim_values, npn_values)
    assert (offset, dvbe) == pytest.approx((1.4e-3, 1.3e-3))
    assert len(dnl) == 10


@pytest.mark.parametrize("rows", [
    [],
    [("pair_offset_sigma", '"tt, sigma of 20 samples"', "n/a")],
    [("pair_offset_sigma", '"tt, sigma of 20 samples"', 1.4), ("dac_dnl", "tt sample 1", 0.2)],
])
def test_dice_refuse_missing_or_garbled_rows(tmp_path, rows):
    faitrim_values, npn_values = tmp_path / "faitrim.csv", tmp_path / "npn.csv"
    write_values(faitrim_values, rows)
    write_values(npn_values, [("npn_dvbe_sigma", '"tt, sigma of 20 samples"', 1.3)])
    with pytest.raises(dice.DiceError):
        dice.measured_sigmas(faitrim_values, npn_values)


def test_dice_refuse_a_missing_or_garbled_parameter_file(tmp_path):
    with pytest.raises(dice.DiceError):
        dice.read_parameters(tmp_path / "absent.json")
    (tmp_path / "broken.json").write_text("{")
    with pytest.raises(dice.DiceError):
        dice.read_parameters(tmp_path / "broken.json")
    (tmp_path / "short.json").write_text(json.dumps({"temps": TEMPS}))
    with pytest.raises(dice.DiceError):
        dice.read_parameters(tmp_path / "short.json")
    assert dice.main(["--parameters", str(tmp_path / "absent.json"), "--values", "x", "--npn-values", "y",
                      "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_worst_dnl_of_a_known_dac():
    exact = 2.0 ** np.arange(6)
    assert dice.worst_dnl(exact) == pytest.approx(0.0, abs=1e-12)
    # an MSB short by one LSB makes the 31 to 32 step zero, a DNL of -1 against an average of 62/63
    short = exact - np.array([0, 0, 0, 0, 0, 1.0])
    assert dice.worst_dnl(short) == pytest.approx(1.0, rel=1e-9)
    assert dice.worst_dnl(np.stack([exact, short])) == pytest.approx([0.0, 1.0], abs=1e-9)
    assert dice.worst_dnl(np.stack([short, exact])) == pytest.approx([1.0, 0.0], abs=1e-9)


def test_dice_calibrate_within_half_a_step_and_trim_a_flat_die():
    parameters = synthetic()
    records, _ = dice.run(parameters, 1.4e-3, np.full(10, 0.05), 1.0e-3, dice=2)
    assert len(records) == 2 * len(dice.CALIBRATION_TEMPS)
    for record in records:
        assert abs(record["offset_at_cal_mv"]) <= 0.34 / 2 + 0.02
        assert record["tc_ppm"] < 15


def test_a_die_moves_its_emitter_ratio_by_its_delta_vbe_error():
    parameters = synthetic()
    die = dice.die_parameters(parameters, 1e-3)
    assert np.array(die["ln_ratio"]) - np.log(8.0) == pytest.approx([1e-3 / VT_27] * 3, rel=1e-3)
    assert parameters["ln_ratio"] == [np.log(8.0)] * 3


def test_a_die_calibrated_at_one_temperature_keeps_its_code_elsewhere():
    parameters = synthetic(load_step_offset_by_temp=[1.2e-3, 1.0e-3, 0.9e-3])
    temps = np.array([-40.0, 27.0, 125.0])
    offset, code = dice.calibrated_offset(temps, 27.0, parameters, 1.0e-3, None)
    # 1 mV is 2.94 steps of 0.34 mV, so code 35 and 0.02 mV left at 27 C
    assert code == 35
    assert offset[1] == pytest.approx(1.0e-3 - 3 * 0.34e-3, abs=1e-12)
    drift = model.quadratic(TEMPS, [1.2e-3, 1.0e-3, 0.9e-3], temps) / model.quadratic(TEMPS, [1.2e-3, 1.0e-3, 0.9e-3], 27.0)
    assert offset == pytest.approx(1.0e-3 * drift - 3 * 0.34e-3, abs=1e-12)


def test_offset_figures_of_an_ideal_dac():
    from faitrim import model_bench

    figures = model_bench.offset_figures(synthetic())
    assert figures["residual_offset_max_mv"] == pytest.approx(0.17, abs=1e-3)
    assert figures["offset_drift_uv_per_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["vref_shift_at_offset_limit_mv"] == pytest.approx(0.3)


def test_every_pwl_instance_carries_its_cells_degeneration(monkeypatch):
    # the two cells' fixed part and LSB are set where each is placed; a copy that drifts would
    # characterise another cell than the one in the reference
    import re
    from pathlib import Path
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    root = Path(__file__).resolve().parent.parent
    texts = [(root / name).read_text() for name in ("spice/faitrim_analog.spice", "benches/pwl.sp", "benches/bias.sp")]
    texts.append(blocks.pwl_deck(blocks.first_levels()))
    product = re.findall(r"(?m)^xpwl([12]) .* pwl (rfix=\S+ rlsb=\S+)$", texts[0])
    assert [cell for cell, _ in product] == ["1", "2"] and product[0][1] != product[1][1]
    for text in texts[1:]:
        assert re.findall(r"(?m)^\s*\"?xpwl([12]) .* pwl (rfix=\S+ rlsb=\S+)\"?,?$", text) == product
