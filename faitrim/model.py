"""Model of VREF against temperature, the residual offset after calibration and the output noise."""

import numpy as np

from . import design

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
DAC_BITS = 6
DAC_MIDDLE = 2 ** (DAC_BITS - 1)
NOISE_BAND = (0.1, 10.0)
# The PWL cells feed node A, which feeds them back through R5, so the loop is solved by
# iteration; its gain is a few percent and this many passes leave under 1 nV.
PASSES = 8


class ModelError(ValueError):
    pass


def kelvin(temp):
    return np.asarray(temp, dtype=float) + ZERO_CELSIUS


def thermal_voltage(temp):
    return BOLTZMANN * kelvin(temp) / CHARGE


def finite(name, values, shape=None):
    """values as a float array, refused when it is missing, not finite or of the wrong shape."""
    if values is None:
        raise ModelError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a set of numbers") from None
    if shape is not None and array.shape != tuple(shape):
        raise ModelError(f"{name} has shape {array.shape}, expected {tuple(shape)}")
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds no value or one that is not finite")
    return array


# interpolation between the three block temperatures

def lagrange_weights(temps, temp):
    """Weights that carry values at the three block temperatures to temp (quadratic), temp last."""
    temps = finite("block temperatures", temps, (3,))
    if len(set(temps)) != 3:
        raise ModelError("the block temperatures must differ")
    temp = np.atleast_1d(np.asarray(temp, dtype=float))
    weights = np.ones((3,) + temp.shape)
    for i in range(3):
        for j in range(3):
            if i != j:
                weights[i] *= (temp - temps[j]) / (temps[i] - temps[j])
    return weights


def quadratic(temps, values, temp):
    """Values read at the three block temperatures (first axis), carried to temp (last axis)."""
    values = np.asarray(values, dtype=float)
    return np.tensordot(np.moveaxis(values, 0, -1), lagrange_weights(temps, temp), axes=1)


def log_quadratic(temps, values, temp):
    """As quadratic(), on the logarithm, for the base currents that grow about exponentially and
    for other values that must stay positive."""
    values = finite("values", values)
    if np.any(values <= 0):
        raise ModelError("a value carried on its logarithm is not positive")
    return np.exp(quadratic(temps, np.log(values), temp))


# VBE of one unit

def curvature_term(temp, eta_m, t_ref=design.T_NOMINAL):
    """-(eta - m) VT ln(T/Tr), zero at the reference temperature."""
    return -eta_m * thermal_voltage(temp) * np.log(kelvin(temp) / kelvin(t_ref))


def vbe_curve(temp, vg0, vbe_ref, eta_m, t_ref=design.T_NOMINAL):
    """VBE(T) = VG0 - (VG0 - VBE(Tr)) T/Tr - (eta - m) VT ln(T/Tr)."""
    ratio = kelvin(temp) / kelvin(t_ref)
    return vg0 - (vg0 - vbe_ref) * ratio + curvature_term(temp, eta_m, t_ref)


def fit_vbe_curve(temps, vbe, t_ref=design.T_NOMINAL):
    """VG0, VBE(Tr) and eta - m of the curve through VBE at three temperatures."""
    temps = finite("VBE temperatures", temps, (3,))
    vbe = finite("VBE", vbe, (3,))
    ratio = kelvin(temps) / kelvin(t_ref)
    matrix = np.column_stack([1 - ratio, ratio, -thermal_voltage(temps) * np.log(ratio)])
    try:
        vg0, vbe_ref, eta_m = np.linalg.solve(matrix, vbe)
    except np.linalg.LinAlgError:
        raise ModelError("the VBE temperatures do not fix the curve") from None
    return float(vg0), float(vbe_ref), float(eta_m)


def vbe_at_current(vbe, temp, current, reference_current):
    """VBE moved from the current it was read at to another, at the same temperature."""
    return vbe + thermal_voltage(temp) * np.log(current / reference_current)


def delta_vbe(temp, ln_ratio):
    """VT ln(N), with ln(N) the effective emitter ratio that the block reading gives at temp."""
    return thermal_voltage(temp) * ln_ratio


# PTAT gain, K0 and the divider

def code_bits(code, bits):
    """The bits of code, least significant first, on a new last axis."""
    code = np.asarray(code)
    if np.any(code < 0) or np.any(code >= 2 ** bits) or np.any(code != np.floor(code)):
        raise ModelError(f"a code lies outside 0 to {2 ** bits - 1}")
    return (code.astype(int)[..., None] >> np.arange(bits)) & 1


def k0_resistance(code, zero, steps):
    """R4 for a K0 code: the string at code 0 plus the step of every bit that is set (temp last)."""
    steps = np.asarray(steps, dtype=float)
    bits = code_bits(code, steps.shape[0]).astype(float)
    return np.asarray(zero, dtype=float) + np.tensordot(bits, steps, axes=1)


def ptat_gain(r3, r4, r5):
    """Gain from delta VBE to the drop across R4 and R5, which carry both emitter currents."""
    return 2 * (r4 + r5) / r3


def divider_gain(rd1, rd2, rd3, rd4):
    return 1 + rd1 / (rd2 + rd3 + rd4)


# PWL cells

def pwl_current(excess, slope, knee, width):
    """Current that a cell sources into node A for node A standing excess above its threshold.

    Well above the knee it is slope * (excess - knee). The rectifier rounds the knee over about
    width, which the block readings give at each temperature and code.
    """
    return slope * width * np.logaddexp(0.0, (np.asarray(excess) - knee) / width)


def pwl_table(temps, table, temp, code, positive=False):
    """One parameter of a cell for each code (any shape) at each temperature (last axis).

    A positive parameter is carried on its logarithm. Knee widths of 0.05, 2 and 10 mV at -40, 45
    and 125 C would otherwise pass through zero near -20 C, where the cell's current turns round.
    """
    at_temp = log_quadratic(temps, table, temp) if positive else quadratic(temps, table, temp)
    code = np.asarray(code)
    if np.any(code < 0) or np.any(code >= at_temp.shape[0]):
        raise ModelError(f"a PWL code lies outside 0 to {at_temp.shape[0] - 1}")
    return at_temp[code.astype(int)]


# the loop

def core(temp, codes, parameters, offset=None, cells=(True, True)):
    """Node voltages of the Brokaw loop for codes (K0, K1, K2), with temp on the last axis.

    The amplifier balances the collector currents, so delta VBE over R3 sets the emitter current
    of Q2, and both emitter currents flow in R4 and R5. The PWL cells add their current in R5.
    The bases hang on the divider, so their current, less what the start-up and clamp devices
    leak into VB, drops across Rd1 on top of the divider's own ratio. An amplifier offset
    reaches VREF through the offset factor.
    """
    p = parameters
    temps = p["temps"]
    temp = np.atleast_1d(np.asarray(temp, dtype=float))
    k0, k1, k2 = codes

    # resistors
    r3 = quadratic(temps, p["r3"], temp)
    r4 = k0_resistance(k0, quadratic(temps, p["r4_zero"], temp), quadratic(temps, p["r4_steps"], temp))
    r5 = quadratic(temps, p["r5"], temp)
    rd1, rd2, rd3, rd4 = (quadratic(temps, p[name], temp) for name in ("rd1", "rd2", "rd3", "rd4"))
    bottom = rd2 + rd3 + rd4

    # currents of the pair
    reference = quadratic(temps, p["collector_current"], temp)
    emitter2 = delta_vbe(temp, quadratic(temps, p["ln_ratio"], temp)) / r3
    base2 = log_quadratic(temps, p["base_current_q2"], temp) * emitter2 / reference
    collector = emitter2 - base2
    base1 = log_quadratic(temps, p["base_current_q1"], temp) * collector / reference
    # both emitter currents, which flow down the K0 string
    string = collector + base1 + emitter2
    vbe1 = vbe_at_current(vbe_curve(temp, *fit_vbe_curve(temps, p["vbe"])), temp, collector, reference)

    # PWL cells and node A
    cell_codes = (k1, k2)
    slopes, knees, widths = [], [], []
    for cell in range(2):
        slopes.append(pwl_table(temps, p["pwl_slope"][cell], temp, cell_codes[cell]) if cells[cell] else 0.0)
        knees.append(pwl_table(temps, p["pwl_knee"][cell], temp, cell_codes[cell]) if cells[cell] else 0.0)
        widths.append(pwl_table(temps, p["pwl_width"][cell], temp, cell_codes[cell], positive=True) if cells[cell] else 1.0)
    none = np.zeros(np.broadcast_shapes(np.shape(r4), np.shape(slopes[0]), np.shape(slopes[1])))
    pwl = none
    for _ in range(PASSES):
        node_a = r5 * (string + pwl)
        vb = vbe1 + r4 * string + node_a
        taps = (vb * rd4 / bottom, vb * (rd3 + rd4) / bottom)
        pwl = sum((pwl_current(node_a - taps[cell], slopes[cell], knees[cell], widths[cell])
                   for cell in range(2) if cells[cell]), none)
    node_a = r5 * (string + pwl)
    vb = vbe1 + r4 * string + node_a

    # what the bases draw from VB, less what the start-up and clamp devices leak into it
    bases = log_quadratic(temps, p["base_current"], temp) * collector / reference
    injection = quadratic(temps, p["vb_injection"], temp)
    vref = vb * (1 + rd1 / bottom) + rd1 * (bases - injection)
    if offset is not None:
        vref = vref + offset_factor_at(temp, p) * offset
    return {"vref": vref, "vb": vb, "node_a": node_a, "pwl": pwl, "collector": collector,
            "taps": taps, "string": string}


def vref(temp, codes, parameters, offset="systematic", cells=(True, True)):
    """VREF at temp (last axis). By default the amplifier carries its own offset at mid DAC code."""
    if isinstance(offset, str):
        if offset != "systematic":
            raise ModelError(f"unknown offset {offset!r}")
        offset = quadratic(parameters["temps"], parameters["amplifier_offset"], temp)
    return core(temp, codes, parameters, offset=offset, cells=cells)["vref"]


# amplifier offset

def offset_to_vref_factor(temp, ln_ratio, r3, r4, r5, collector, load, gain):
    """dVREF/dVos for an amplifier offset Vos = V(CP) - V(CN).

    An offset unbalances the collector currents by Vos / (Ic RL), which moves VBE of Q1 and
    delta VBE, and with it the current in R4 and R5. The divider gain carries it to VREF.
    """
    vt = thermal_voltage(temp)
    per_imbalance = vt * (1 + 1 / ln_ratio + (r4 + r5) / r3 * (2 + ln_ratio))
    return -gain * per_imbalance / (collector * load)


def core_offset_factor(temp, codes, parameters):
    """The offset factor from the model's own block parameters."""
    p = parameters
    temps = p["temps"]
    state = core(temp, codes, p)
    r3 = quadratic(temps, p["r3"], temp)
    r4 = k0_resistance(codes[0], quadratic(temps, p["r4_zero"], temp), quadratic(temps, p["r4_steps"], temp))
    r5 = quadratic(temps, p["r5"], temp)
    gain = divider_gain(*(quadratic(temps, p[name], temp) for name in ("rd1", "rd2", "rd3", "rd4")))
    return offset_to_vref_factor(temp, quadratic(temps, p["ln_ratio"], temp), r3, r4, r5,
                                 state["collector"], quadratic(temps, p["rl"], temp), gain)


def offset_factor_at(temp, parameters):
    """The offset factor that the loop runs measured at the block temperatures, carried to temp."""
    return quadratic(parameters["temps"], parameters["offset_factor_by_temp"], temp)


def dac_correction(code, lsb, weights=None):
    """Offset that the trim DAC takes out at a code, against mid code, from its bit weights in LSB."""
    weights = np.asarray(2.0 ** np.arange(DAC_BITS) if weights is None else weights, dtype=float)
    if weights.shape != (DAC_BITS,):
        raise ModelError(f"the DAC has {DAC_BITS} bit weights, got {weights.shape}")
    bits = code_bits(code, DAC_BITS)
    return lsb * (bits @ weights - weights[-1])


def calibrate(offset, lsb, half_step, weights=None):
    """The code that the power-up search settles on for an amplifier offset, and its residual.

    MSB first, each bit is kept while the offset is still above the trial correction less the
    half step that the search adds to the DAC during a comparison, so the code rounds.
    """
    if not lsb > 0 or not half_step > 0:
        raise ModelError("the DAC step and half step must be positive")
    offset = np.asarray(offset, dtype=float)
    code = np.zeros(offset.shape, dtype=int)
    for bit in reversed(range(DAC_BITS)):
        trial = code | (1 << bit)
        keep = offset - dac_correction(trial, lsb, weights) >= -half_step
        code = np.where(keep, trial, code)
    return code, offset - dac_correction(code, lsb, weights)


def offset_after_calibration(temp, offset_at_cal, correction, t_cal, temps, offset_drift, dac_drift):
    """Residual offset at temp for a die calibrated at t_cal.

    The raw offset and the DAC's correction each keep their value at t_cal and follow their
    own drift, given at the block temperatures relative to any one of them.
    """
    offset_ratio = quadratic(temps, offset_drift, temp) / quadratic(temps, offset_drift, t_cal)
    dac_ratio = quadratic(temps, dac_drift, temp) / quadratic(temps, dac_drift, t_cal)
    return offset_at_cal * offset_ratio - correction * dac_ratio


# noise

def noise_readings(frequency, density):
    frequency = finite("noise frequencies", frequency)
    density = finite("noise densities", density)
    if frequency.shape != density.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise frequencies must rise, one density each")
    return frequency, density


def band_rms(frequency, density, band=NOISE_BAND):
    """RMS of a density (V/sqrt(Hz)) over the band, trapezoids on a log scale of frequency."""
    frequency, density = noise_readings(frequency, density)
    low, high = band
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise ModelError(f"the noise readings span {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    inside = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    f, power = frequency[inside], density[inside] ** 2
    return float(np.sqrt(np.trapezoid(power * f, np.log(f))))


def output_noise(frequency, contributions):
    """Output density from (gain, density) pairs of uncorrelated sources."""
    total = np.zeros_like(np.asarray(frequency, dtype=float))
    for gain, density in contributions:
        total = total + (gain * np.asarray(density, dtype=float)) ** 2
    return np.sqrt(total)


def noise_contributions(parameters, codes=design.START):
    """Each block's density as it reaches VREF at 27 C, by name."""
    p = parameters
    temps, t = p["temps"], design.T_NOMINAL
    r3 = quadratic(temps, p["r3"], t)[0]
    r4 = k0_resistance(codes[0], quadratic(temps, p["r4_zero"], t), quadratic(temps, p["r4_steps"], t))[0]
    r5 = quadratic(temps, p["r5"], t)[0]
    rd1, rd2, rd3, rd4 = (quadratic(temps, p[name], t)[0] for name in ("rd1", "rd2", "rd3", "rd4"))
    gain = divider_gain(rd1, rd2, rd3, rd4)
    ptat = ptat_gain(r3, r4, r5)
    noise = p["noise"]
    return {
        "amplifier": (abs(p["offset_factor"]), noise["amplifier"]),
        "q1": (gain * (1 + ptat), noise["q1"]),
        "q2": (gain * ptat, noise["q2"]),
        "r3": (gain * ptat, noise["r3"]),
        "r4_r5": (gain, noise["r4_r5"]),
        "rd1": (1.0, noise["rd1"]),
        "divider_bottom": (rd1 / (rd2 + rd3 + rd4), noise["divider_bottom"]),
    }


def noise_rms(parameters):
    frequency = finite("noise frequencies", parameters["noise"]["frequency"])
    contributions = noise_contributions(parameters)
    for name, (gain, density) in contributions.items():
        finite(f"{name} noise", density, frequency.shape)
    return band_rms(frequency, output_noise(frequency, contributions.values()))


# comparisons

def largest_difference(first, second):
    """The largest |first - second| and its index."""
    first = finite("first curve", first)
    second = finite("second curve", second)
    if first.shape != second.shape:
        raise ModelError(f"the curves have {first.shape} and {second.shape} points")
    difference = np.abs(first - second)
    index = int(np.argmax(difference))
    return float(difference[index]), index


def box_spread(curves):
    """Spread of each curve (last axis)."""
    curves = np.asarray(curves, dtype=float)
    return curves.max(axis=-1) - curves.min(axis=-1)


# shapes for the trim search

class TrimShapes:
    """The model's terms that the trim search fits to its readings.

    curvature() is the model's VREF with the PWL cells off at the start codes, less its value and
    slope at 27 C. k0() is the move of that curve away from the start K0. pwl() is what one cell
    adds at its code over the cell turned off, with the other cell on at its start code, for a
    K0 code, since K0 moves the thresholds. The cells lift node A for each other, so a cell's
    step is exact this way and only a step of both codes at once leaves a small cross term.
    """

    def __init__(self, parameters, start=design.START):
        self.parameters = parameters
        self.start = tuple(start)
        grid = np.array([design.T_NOMINAL - 0.5, design.T_NOMINAL + 0.5])
        ends = vref(grid, self.start, parameters, offset=None, cells=(False, False))
        self.nominal = vref(design.T_NOMINAL, self.start, parameters, offset=None, cells=(False, False))[0]
        self.slope = float(ends[1] - ends[0])
        self.cache = {}

    def curvature(self, temp):
        temp = np.asarray(temp, dtype=float)
        key = ("curvature", temp.tobytes())
        if key not in self.cache:
            curve = vref(temp, self.start, self.parameters, offset=None, cells=(False, False))
            self.cache[key] = curve - self.nominal - self.slope * (temp - design.T_NOMINAL)
        return self.cache[key]

    def k0(self, temp, k0):
        """The move for every K0 code at once, kept for the next call at the same temperatures."""
        temp = np.atleast_1d(np.asarray(temp, dtype=float))
        key = ("k0", temp.tobytes())
        if key not in self.cache:
            codes = np.arange(2 ** design.BITS[0])
            curve = vref(temp, (codes, self.start[1], self.start[2]), self.parameters, offset=None, cells=(False, False))
            self.cache[key] = curve - vref(temp, self.start, self.parameters, offset=None, cells=(False, False))
        return self.cache[key][np.asarray(k0).astype(int)]

    def pwl(self, cell, temp, code, k0):
        """What cell 0 or 1 adds at code (any shape) and one K0 code, temp on the last axis."""
        temp = np.atleast_1d(np.asarray(temp, dtype=float))
        key = (cell, int(k0), temp.tobytes())
        if key not in self.cache:
            chosen = [self.start[1], self.start[2]]
            chosen[cell] = np.arange(2 ** design.BITS[cell + 1])
            alone = [True, True]
            alone[cell] = False
            with_cell = vref(temp, (int(k0), chosen[0], chosen[1]), self.parameters, offset=None)
            without = vref(temp, (int(k0), self.start[1], self.start[2]), self.parameters, offset=None, cells=tuple(alone))
            self.cache[key] = with_cell - without
        return self.cache[key][np.asarray(code).astype(int)]


# block figures for the datasheet

def figures(parameters):
    """Named figures of the block parameters, in the units that their names give."""
    p = parameters
    temps, t = p["temps"], design.T_NOMINAL
    vg0, vbe_ref, eta_m = fit_vbe_curve(temps, p["vbe"])
    start = design.START
    state = core(t, start, p)
    result = {
        "vbe_27c_v": vbe_ref,
        "vg0_v": vg0,
        "eta_minus_m": eta_m,
        "dvbe_27c_mv": float(delta_vbe(t, quadratic(temps, p["ln_ratio"], t))[0]) * 1e3,
        "emitter_ratio": float(np.exp(quadratic(temps, p["ln_ratio"], t))[0]),
        "collector_current_27c_ua": float(state["collector"][0]) * 1e6,
        "r3_kohm": float(quadratic(temps, p["r3"], t)[0]) / 1e3,
        "r5_kohm": float(quadratic(temps, p["r5"], t)[0]) / 1e3,
        "r4_start_kohm": float(k0_resistance(start[0], quadratic(temps, p["r4_zero"], t),
                                             quadratic(temps, p["r4_steps"], t))[0]) / 1e3,
        "divider_gain": float(divider_gain(*(quadratic(temps, p[name], t)[0] for name in ("rd1", "rd2", "rd3", "rd4")))),
        "node_a_27c_v": float(state["node_a"][0]),
        "amplifier_offset_27c_mv": float(quadratic(temps, p["amplifier_offset"], t)[0]) * 1e3,
        "offset_factor": p["offset_factor"],
        "offset_factor_core": float(core_offset_factor(t, start, p)[0]),
        "dac_lsb_mv": p["dac_lsb"] * 1e3,
        "dac_half_step_mv": p["dac_half_step"] * 1e3,
    }
    for cell in range(2):
        for code in (0, 2 ** design.BITS[cell + 1] - 1):
            slope = pwl_table(temps, p["pwl_slope"][cell], t, code)[0]
            result[f"pwl{cell + 1}_slope_code{code}_na_per_mv"] = float(slope) * 1e6
        result[f"pwl{cell + 1}_knee_start_mv"] = float(pwl_table(temps, p["pwl_knee"][cell], t, start[cell + 1])[0]) * 1e3
    result["vref_27c_v"] = float(vref(t, start, p)[0])
    return result
