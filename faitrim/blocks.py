"""Block simulations that give the model its parameters, at the corner that sign-off hands over."""

import os
import re

import numpy as np
from scipy.optimize import least_squares

from . import design, model
from .measure import read_table
from .model import ModelError
from .ngspice import ROOT, SimulationError

# One reading in each segment, the trim search's own temperatures
TEMPS = design.T_TRIM
# The core's 5 uA a side at 27 C, PTAT
CORE_CURRENT = 5e-6
# Levels of the core's nodes at 27 C, PTAT, for the first reading of the resistors. The K0
# switches' resistance moves with their source level, and the rppd has a voltage coefficient
# against its body, so the resistors are read once more at the levels that the first pass gives.
FIRST_LEVELS = {"e2": 0.405, "e": 0.35, "a": 0.29, "vref": 1.2, "load_drop": 0.6, "string": 9.5e-6}
PWL_SWEEP = (-0.06, 0.16, 0.004)
# threshold shift on each mirror load of the amplifier, opposite signs
LOAD_STEP = 2e-3
LOAD_DEVICES = ("xloady", "xloadm")
NOISE_DECADE = "dec 10 0.1 10"


def temperature_lines(temp):
    return f"option temp={temp:g}"


def reading(name, expression):
    """Control lines that print a value under its name, to 12 digits."""
    return [f"let {name} = {expression}", f"print {name}"]


def supply():
    """VDDA of the corner, for the control lines that move a switch's gate between the rails."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_VDD is not set to a number") from None


# the bias block's consumers, each as the mirror or resistor that takes its output
BIAS_LOADS = {
    "icore": "xloadcore icore icore 0 0 sg13_hv_nmos w=4u l=4u",
    "iota": "xloadota iota iota 0 0 sg13_hv_nmos w=4u l=4u",
    "iflat": "xloadflat iflat iflat 0 0 sg13_hv_nmos w=20u l=8u ng=10",
    "ipwl1": "xloadpwl1 ipwl1 ipwl1 0 0 sg13_hv_nmos w=4u l=4u",
    "ipwl2": "xloadpwl2 ipwl2 ipwl2 0 0 sg13_hv_nmos w=4u l=4u",
    "ilatch": "rloadlatch ilatch 0 1meg",
}


def bias_lines(used=()):
    """The supplies and the bias block, which also makes the trim switches' gate rail vg and the
    cascode line pc. Outputs that the deck does not use go into loads like their consumers'."""
    return ["vdda vdda 0 dc {vdd}", "vddd vddd 0 dc {vddd}",
            "xbias vdda 0 vddd icore iota iflat ipwl1 ipwl2 ilatch analog_ok bias_ok vg pc bias",
            *(line for output, line in BIAS_LOADS.items() if output not in used)]


def shifter_lines(pin, inverse, high=False):
    """A code pin's up-shifter on the gate rail, as in the analog top cell, from a VDDD-level source."""
    level = "{vddd}" if high else "0"
    return [f"vin_{pin} in_{pin} 0 dc {level}", f"xup_{pin} vg vddd 0 in_{pin} {pin} {inverse} lsup"]


def switch_lines(pin, high):
    """Control lines that set a code pin's shifter input low or high."""
    level = float(os.environ["SIGNOFF_VDDD"]) if high else 0.0
    return [f"alter vin_{pin} dc = {level}"]


def instance_lines(path=ROOT / "spice" / "bgcore.spice", cell="bgcore"):
    """Instance lines of a cell, continuation lines joined and comments dropped, by name."""
    text = path.read_text()
    inside, lines = False, []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if re.match(rf"^\.subckt\s+{cell}\b", line, re.I):
            inside = True
            lines = [line]
            continue
        if inside and line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif inside and re.match(r"^\.ends\b", line, re.I):
            break
        elif inside and line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    if not inside:
        raise ModelError(f"{path} has no subcircuit {cell}")
    found = {}
    for line in lines[1:]:
        tokens = line.split()
        if tokens[0].lower().startswith("x"):
            found[tokens[0].lower()] = tokens
    return found


def placed(tokens, nodes, tag="block"):
    """An instance with its nodes renamed; the subcircuit name is the last token before the parameters."""
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    name, ports, rest = tokens[0], tokens[1:split - 1], tokens[split - 1:]
    return " ".join([f"{name}_{tag}", *(nodes.get(port, port) for port in ports), *rest])


def k0_switch_lines(tokens, bit, nodes, tag="block", high=False):
    """One K0 segment as the core has it, with its gate resistor where it has one, and its shifter."""
    lines = [placed(tokens[f"xk0_{bit}"], nodes, tag)]
    if f"xrg{bit}" in tokens:
        lines.append(placed(tokens[f"xrg{bit}"], nodes, tag))
    return lines + shifter_lines(f"k0_{bit}", f"k0b_{bit}", high)


def require(values, names, block):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{block}: the run printed no {', '.join(missing[:4])}")
    return [values[name] for name in names]


# npn pair

def npn_deck(collectors=None, temps=TEMPS):
    """Q1 and Q2 of the drawn array at PTAT emitter currents, each collector held where the
    collector block puts it against the base, or at the base before that block has run.

    Q1 is four units, so its VBE at the core's 5 uA is that of one unit at a quarter of it.
    """
    lines = [
        "xarray c1 c2 b e1 e2 0 npn_array",
        "vbase b 0 dc 1.0 ac 1",
        "vc1 c1 0 dc 1.0",
        "vc2 c2 0 dc 1.0",
        f"ie1 e1 0 dc {CORE_CURRENT}",
        f"ie2 e2 0 dc {CORE_CURRENT}",
        ".control",
        "set numdgt=12",
    ]
    for index, temp in enumerate(temps):
        current = CORE_CURRENT * model.kelvin(temp) / model.kelvin(design.T_NOMINAL)
        above = collectors[index] if collectors else {"c1": 0.0, "c2": 0.0}
        lines += [temperature_lines(temp), f"alter ie1 dc = {current:.6e}", f"alter ie2 dc = {current:.6e}",
                  f"alter vc1 dc = {1.0 + above['c1']:.6f}", f"alter vc2 dc = {1.0 + above['c2']:.6f}", "op"]
        for name, expression in (("vbe", "v(b) - v(e1)"), ("dvbe", "v(e2) - v(e1)"), ("ic1", "-i(vc1)"),
                                 ("ic2", "-i(vc2)"), ("ib", "-i(vbase)"), ("ie", f"{current:.6e}")):
            lines += reading(f"npn_{name}_{index}", expression)
    lines.append(".endc")
    return "\n".join(lines)


def npn_parameters(values, temps=TEMPS):
    """VBE of Q1, delta VBE, and the currents that the emitters carry beyond the collectors.

    The bases draw more than that at 125 C, where the parasitic substrate path of the npn takes
    a few nA from the base. That current loads VB as well, so the bases' own current is kept
    apart from the emitter-to-collector difference that adds to the string.
    """
    result = {"vbe": [], "ln_ratio": [], "collector_current": [], "base_current_q1": [], "base_current_q2": [],
              "base_current": []}
    for index, temp in enumerate(temps):
        vbe, dvbe, ic1, ic2, ib, ie = require(values, [f"npn_{name}_{index}" for name in ("vbe", "dvbe", "ic1", "ic2", "ib", "ie")], "npn")
        # dvbe is V(E2) - V(E1) = VBE1 - VBE2 with both bases on one node
        result["vbe"].append(vbe)
        result["ln_ratio"].append(dvbe / float(model.thermal_voltage(temp)))
        result["collector_current"].append(ic1)
        result["base_current_q1"].append(ie - ic1)
        result["base_current_q2"].append(ie - ic2)
        result["base_current"].append(ib)
    for name, series in result.items():
        if np.any(model.finite(name, series, (len(temps),)) <= 0):
            raise ModelError(f"the npn readings give a {name} that is not positive")
    return result


# resistors of the core

def resistor_deck(levels, temps=TEMPS):
    """Each resistor between sources at its own node levels, one set for each temperature."""
    tokens = instance_lines()
    lines = ["* R3, the K0 string, R5, the divider and a collector load, each from the core's netlist"]
    lines.append(placed(tokens["xr3"], {"e2": "r3_top", "e": "r3_bottom", "vss": "0"}))
    lines += ["vr3top r3_top 0 dc 0.4", "vr3bottom r3_bottom 0 dc 0.35"]
    lines += bias_lines()
    # The K0 string carries the core's current, as in the loop. Between two held voltages the
    # switches' nodes moved with every segment, and adding the bits' steps left R4 at code 127
    # 19 Ohm, 0.4 code, above its direct reading (tt, -40 C).
    for bit in range(design.BITS[0]):
        lines += k0_switch_lines(tokens, bit, {"e": "k0_top", "a": "k0_bottom", "vss": "0"})
    lines += ["ik0top 0 k0_top dc 9.5u", "vk0bottom k0_bottom 0 dc 0.29"]
    lines.append(placed(tokens["xr5"], {"a": "r5_top", "vss": "0"}))
    lines.append("vr5top r5_top 0 dc 0.29")
    for name in ("xrd1", "xrd2", "xrd3", "xrd4"):
        lines.append(placed(tokens[name], {"vss": "0"}))
    lines.append("vdividertop vref 0 dc 1.2")
    lines.append(placed(tokens["xrlp"], {"cp": "load_bottom", "vss": "0"}))
    lines += ["vloadbottom load_bottom 0 dc {vdd - 0.6}", ".control", "set numdgt=12"]
    for index, (temp, level) in enumerate(zip(temps, levels)):
        e2, e, a = level["e2"], level["e"], level["a"]
        drop = level["load_drop"]
        lines += [temperature_lines(temp), f"alter vr3top dc = {e2:.6f}", f"alter vr3bottom dc = {e:.6f}",
                  f"alter ik0top dc = {level['string']:.6e}", f"alter vk0bottom dc = {a:.6f}", f"alter vr5top dc = {a:.6f}",
                  f"alter vdividertop dc = {level['vref']:.6f}", f"alter vloadbottom dc = {supply() - drop:.6f}", "op"]
        readings = {
            "r3": f"({e2:.6f} - {e:.6f}) / -i(vr3top)",
            "r5": f"{a:.6f} / -i(vr5top)",
            "rd1": "(v(vref) - v(vb)) / -i(vdividertop)",
            "rd2": "(v(vb) - v(vt2)) / -i(vdividertop)",
            "rd3": "(v(vt2) - v(vt1)) / -i(vdividertop)",
            "rd4": "v(vt1) / -i(vdividertop)",
            "rl": f"{drop:.6f} / i(vloadbottom)",
            "r4_zero": f"(v(k0_top) - {a:.6f}) / {level['string']:.6e}",
        }
        for name, expression in readings.items():
            lines += reading(f"res_{name}_{index}", expression)
        for bit in range(design.BITS[0]):
            lines += switch_lines(f"k0_{bit}", True)
            lines += ["op", *reading(f"res_r4_bit{bit}_{index}", f"(v(k0_top) - {a:.6f}) / {level['string']:.6e}")]
            lines += switch_lines(f"k0_{bit}", False)
    lines.append(".endc")
    return "\n".join(lines)


def resistor_parameters(values, temps=TEMPS):
    result = {}
    for name in ("r3", "r5", "rd1", "rd2", "rd3", "rd4", "rl", "r4_zero"):
        result[name] = require(values, [f"res_{name}_{index}" for index in range(len(temps))], "resistors")
    steps = []
    for index in range(len(temps)):
        with_bit = require(values, [f"res_r4_bit{bit}_{index}" for bit in range(design.BITS[0])], "resistors")
        steps.append([value - result["r4_zero"][index] for value in with_bit])
    result["r4_steps"] = steps
    for name, series in result.items():
        if np.any(model.finite(name, series) <= 0):
            raise ModelError(f"a reading of {name} is not positive")
    return result


# collector cascodes, their gate chain and the start-up, from the core's netlist

COLLECTOR_PARTS = ("xmc1", "xmc2", "xrlp", "xrln", "xrstep", "xmpf", "xmsns", "xminj", "xclamp1", "xclamp2",
                   "xholdcg", "xholdc1", "xholdc2")


def collector_deck(levels, temps=TEMPS):
    """The collector side of the core on the bias block, VB and the Q1 emitter held at the model's
    levels, each collector drawing the model's collector current. It gives the npn pair its
    collector levels and the current that the chain leaks into VB."""
    tokens = instance_lines()
    lines = bias_lines(used=("icore",))
    lines += [placed(tokens[name], {"vss": "0", "hold": "0"}) for name in COLLECTOR_PARTS]
    lines += ["vvb vb 0 dc 1.03", "ve e 0 dc 0.35", "ic1 c1 0 dc 5u", "ic2 c2 0 dc 5u", ".control", "set numdgt=12"]
    for index, (temp, level) in enumerate(zip(temps, levels)):
        lines += [temperature_lines(temp), f"alter vvb dc = {level['vb']:.6f}", f"alter ve dc = {level['e']:.6f}",
                  f"alter ic1 dc = {level['collector']:.6e}", f"alter ic2 dc = {level['collector']:.6e}", "op",
                  *reading(f"collector_c1_{index}", "v(c1) - v(vb)"), *reading(f"collector_c2_{index}", "v(c2) - v(vb)"),
                  *reading(f"collector_injection_{index}", "i(vvb)")]
    lines.append(".endc")
    return "\n".join(lines)


def collector_parameters(values, temps=TEMPS):
    count = len(temps)
    c1, c2, injection = (require(values, [f"collector_{name}_{index}" for index in range(count)], "collector")
                         for name in ("c1", "c2", "injection"))
    return {"collectors": [{"c1": a, "c2": b} for a, b in zip(c1, c2)], "vb_injection": injection}


# PWL cells

def first_levels(temps=TEMPS):
    levels = []
    for temp in temps:
        scale = float(model.kelvin(temp) / model.kelvin(design.T_NOMINAL))
        levels.append({name: value * (scale if name != "vref" else 1.0) for name, value in FIRST_LEVELS.items()})
    return levels


def core_levels(parameters, temps=TEMPS):
    """The core's node levels at the start codes with the PWL cells off, as the model gives them."""
    block = parameters["temps"]
    levels = []
    for temp in temps:
        state = model.core(temp, design.START, parameters, cells=(False, False))
        r4 = model.k0_resistance(design.START[0], model.quadratic(block, parameters["r4_zero"], temp),
                                 model.quadratic(block, parameters["r4_steps"], temp))
        node_a = float(state["node_a"][0])
        emitter = node_a + float((r4 * state["string"])[0])
        ln_ratio = model.quadratic(block, parameters["ln_ratio"], temp)
        levels.append({
            "vb": float(state["vb"][0]),
            "collector": float(state["collector"][0]),
            "a": node_a,
            "e": emitter,
            "e2": emitter + float(model.delta_vbe(temp, ln_ratio)[0]),
            "vref": float(state["vref"][0]),
            "load_drop": float((state["collector"] * model.quadratic(block, parameters["rl"], temp))[0]),
            "divider": float(sum(model.quadratic(block, parameters[name], temp)[0] for name in ("rd1", "rd2", "rd3", "rd4"))),
            "string": float(state["string"][0]),
        })
    return levels


def pwl_deck(levels, temps=TEMPS):
    """Both cells, biased by the bias block, node A held, threshold swept below and above it."""
    lines = bias_lines(used=("ipwl1", "ipwl2"))
    lines += [
        "xpwl1 vdda 0 vg pc a1 vt1 ipwl1 k_0 k_1 k_2 k_3 k_4 kb_0 kb_1 kb_2 kb_3 kb_4 pwl rfix=75k rlsb=9.68k",
        "xpwl2 vdda 0 vg pc a2 vt2 ipwl2 k_0 k_1 k_2 k_3 k_4 kb_0 kb_1 kb_2 kb_3 kb_4 pwl rfix=122.3k rlsb=12.24k",
        "va1 a1 0 dc 0.29",
        "va2 a2 0 dc 0.29",
        "vexcess excess 0 dc 0",
        "bvt1 vt1 0 v = v(a1) - v(excess)",
        "bvt2 vt2 0 v = v(a2) - v(excess)",
    ]
    bits = design.BITS[1]
    for bit in range(bits):
        lines += shifter_lines(f"k_{bit}", f"kb_{bit}")
    lines.append(".control")
    low, high, step = PWL_SWEEP
    for index, (temp, level) in enumerate(zip(temps, levels)):
        lines += [temperature_lines(temp), f"alter va1 dc = {level['a']:.6f}", f"alter va2 dc = {level['a']:.6f}"]
        for code in range(2 ** bits):
            for bit in range(bits):
                lines += switch_lines(f"k_{bit}", (code >> bit) & 1)
            lines += [f"dc vexcess {low} {high} {step}", f"wrdata pwl_{index}_{code}.txt i(va1) i(va2)"]
    lines.append(".endc")
    return "\n".join(lines)


def fit_knee(excess, current):
    """Slope, knee and width of pwl_current() fitted to one cell's sweep."""
    excess = model.finite("PWL excess", excess)
    current = model.finite("PWL current", current, excess.shape)
    upper = excess > excess[0] + 0.6 * np.ptp(excess)
    slope, intercept = np.polyfit(excess[upper], current[upper], 1)
    if not slope > 0:
        raise ModelError("a PWL cell's current does not rise with node A above its threshold")
    guess = [1.0, -intercept / slope * 1e3, 3.0]

    def error(x):
        return (model.pwl_current(excess, slope * x[0], x[1] * 1e-3, x[2] * 1e-3) - current) * 1e9

    fit = least_squares(error, guess, bounds=([0.1, -100.0, 0.05], [10.0, 100.0, 100.0]))
    if not fit.success:
        raise ModelError(f"the knee fit did not converge: {fit.message}")
    return slope * fit.x[0], fit.x[1] * 1e-3, fit.x[2] * 1e-3, float(np.abs(fit.fun).max()) * 1e-9


def pwl_parameters(folder, temps=TEMPS):
    codes = 2 ** design.BITS[1]
    shape = (2, len(temps), codes)
    slope, knee, width = np.zeros(shape), np.zeros(shape), np.zeros(shape)
    worst = 0.0
    for index in range(len(temps)):
        for code in range(codes):
            excess, currents = read_table(folder / f"pwl_{index}_{code}.txt", 2)
            for cell in range(2):
                fitted = fit_knee(excess, currents[cell])
                slope[cell, index, code], knee[cell, index, code], width[cell, index, code], residual = fitted
                worst = max(worst, residual)
    return {"pwl_slope": slope.tolist(), "pwl_knee": knee.tolist(), "pwl_width": width.tolist(),
            "pwl_fit_residual": worst}


# the amplifier in its loop

def load_step_lines(prefix, step):
    """Threshold shifts on the amplifier's mirror loads, read back so that a missed alter stops the run."""
    lines = []
    for device, sign in zip(LOAD_DEVICES, (-1, 1)):
        parameter = f"@n.{prefix}xota.{device}.nsg13_hv_pmos[delvto]"
        lines += [f"let base_{device} = {parameter}", f"alter {parameter} = base_{device} + {sign * step}",
                  f"let moved_{device} = {parameter} - base_{device}",
                  f"if abs(moved_{device} - {sign * step}) > 1e-9",
                  f'  echo "error: the threshold step did not reach {device}"', "  quit 1", "end"]
    return lines


def dac_pin_lines(code, half):
    """Control lines that set the DAC and half pins of the tc bench's deck."""
    vddd = float(os.environ["SIGNOFF_VDDD"])
    levels = {f"dac_{bit}": (code >> bit) & 1 for bit in range(model.DAC_BITS)} | {"half": half}
    return [f"alter v{pin} dc = {level * vddd}" for pin, level in levels.items()]


LOOP_SETTINGS = {
    "mid": (model.DAC_MIDDLE, 0, 0.0),
    "half": (model.DAC_MIDDLE, 1, 0.0),
    "low": (0, 0, 0.0),
    "high": (2 ** model.DAC_BITS - 1, 0, 0.0),
    "step": (model.DAC_MIDDLE, 0, LOAD_STEP),
}


def loop_points(temps=TEMPS):
    """The whole cell at the start codes, closed, at each DAC setting and temperature."""
    points = []
    for index, temp in enumerate(temps):
        for name, (code, half, step) in LOOP_SETTINGS.items():
            extra = dac_pin_lines(code, half) + (load_step_lines("xdut.", step) if step else [])
            points.append((f"loop_{name}_{index}", design.START, temp, extra))
    return points


def loop_parameters(results, temps=TEMPS):
    """The amplifier's offset V(CP) - V(CN) in its loop, the DAC's step and half step, and what
    a load threshold step does to the offset and to VREF, at each temperature.

    The offsets are read in the loop, since the amplifier alone in a follower on the bias block
    read about 70 uV more at -40 and 45 C, and its operating points did not settle them to
    better than 0.1 mV.
    """
    offset, vref = {}, {}
    for name in LOOP_SETTINGS:
        labels = [f"loop_{name}_{index}" for index in range(len(temps))]
        missing = [label for label in labels if label not in results]
        if missing:
            raise SimulationError(f"the loop run has no {missing[0]}")
        offset[name] = np.array([results[label]["cp"] - results[label]["cn"] for label in labels])
        vref[name] = np.array([results[label]["vref"] for label in labels])

    # A higher code takes more offset out, and the half step, in while half is low, more still.
    lsb = (offset["low"] - offset["high"]) / (2 ** model.DAC_BITS - 1)
    half = offset["half"] - offset["mid"]
    moved = offset["step"] - offset["mid"]
    if np.any(lsb <= 0) or np.any(half <= 0):
        raise ModelError("the trim DAC moves the offset the wrong way or not at all")
    if np.any(np.abs(moved) < 0.1 * LOAD_STEP):
        raise ModelError("the load threshold step hardly moved the offset")
    nominal = design.T_NOMINAL
    factor = (vref["step"] - vref["mid"]) / moved
    return {
        "amplifier_offset": offset["mid"].tolist(),
        "offset_factor_by_temp": factor.tolist(),
        "offset_factor": float(model.quadratic(temps, factor, nominal)[0]),
        "dac_lsb": float(model.quadratic(temps, lsb, nominal)[0]),
        "dac_half_step": float(model.quadratic(temps, half, nominal)[0]),
        "dac_lsb_by_temp": lsb.tolist(),
        "dac_half_step_by_temp": half.tolist(),
        "load_step_offset_by_temp": moved.tolist(),
    }


def amplifier_in_loop(bench):
    # tc takes its trim terms from this module, so it comes in late
    from . import tc

    results, _ = tc.settled_points(bench, "loop", loop_points(), extra_nodes={"cp": "xdut.cp", "cn": "xdut.cn"})
    return loop_parameters(results)


# the amplifier alone, for its noise

def amplifier_fixture(divider):
    """The amplifier on the bias block, in a follower loop that nulls V(CP) - V(CN)."""
    return f"""\
vdda vdda 0 dc {{vdd}}
vddd vddd 0 dc {{vddd}}
xbias vdda 0 vddd icore iota iflat ipwl1 ipwl2 ilatch analog_ok bias_ok vg pc bias
* the core's and the PWL cells' mirrors as the bias block's loads
xloadcore icore icore 0 0 sg13_hv_nmos w=4u l=4u
xloadpwl1 ipwl1 ipwl1 0 0 sg13_hv_nmos w=4u l=4u
xloadpwl2 ipwl2 ipwl2 0 0 sg13_hv_nmos w=4u l=4u
* the comparator on y and m, idle, and driving the amplifier's input and loop switches
xlatch vdda 0 y m 0 vdda 0 0 ilatch calg calgb comp trip latch
* cp sits where the collector load puts it and cn follows VREF through a level shift that
* holds VREF at its own level; the divider's resistance loads VREF
vcp cpsource 0 dc {{vdd - 0.6}} ac 1
rcp cpsource cp 1k
vshift cnsource vref dc {{vdd - 1.8}}
rcn cnsource cn 1k
rdivider vref 0 {divider:.1f}
cload vref 0 5p
vhalf half 0 dc 0
vhalfb halfb 0 dc {{vdd}}
xota vdda 0 cp cn vref y x m iota iflat calg calgb d_0 d_1 d_2 d_3 d_4 d_5 half db_0 db_1 db_2 db_3 db_4 db_5 halfb ota
.nodeset v(vref)=1.2"""


def fixture_levels(level):
    cp = supply() - level["load_drop"]
    return [f"alter vcp dc = {cp:.6f}", f"alter vshift dc = {cp - level['vref']:.6f}"]


# noise

def noise_deck(parameters):
    """Each block's noise density at 27 C, at the currents that the model gives the core."""
    p = parameters
    temp = design.T_NOMINAL
    state = model.core(temp, design.START, p)
    collector = float(state["collector"][0])
    string = float(state["string"][0])
    vref = float(state["vref"][0])
    divider = vref / sum(float(model.quadratic(p["temps"], p[name], temp)[0]) for name in ("rd1", "rd2", "rd3", "rd4"))
    tokens = instance_lines()
    lines = [
        "* the pair at its collector current, bases held",
        "xarray c1 c2 b e1 e2 0 npn_array",
        "vbase b 0 dc 1.0 ac 1",
        "vc1 c1 0 dc 1.0",
        "vc2 c2 0 dc 1.0",
        f"ie1 e1 0 dc {collector:.6e}",
        f"ie2 e2 0 dc {collector:.6e}",
        "* the core's resistors, each on its own current",
        placed(tokens["xr3"], {"e2": "r3_top", "e": "0", "vss": "0"}, tag="noise"),
        f"ir3 0 r3_top dc {collector:.6e}",
    ]
    lines += bias_lines()
    for bit in range(design.BITS[0]):
        lines += k0_switch_lines(tokens, bit, {"e": "string_top", "a": "r5_top", "vss": "0"}, tag="noise",
                                 high=(design.START[0] >> bit) & 1)
    lines += [placed(tokens["xr5"], {"a": "r5_top", "vss": "0"}, tag="noise"), f"istring 0 string_top dc {string:.6e}"]
    lines += [placed(tokens["xrd1"], {"vref": "rd1_top", "vb": "0", "vss": "0"}, tag="noise"),
              f"ird1 0 rd1_top dc {divider:.6e}"]
    lines += [placed(tokens["xrd2"], {"vb": "bottom_top", "vss": "0"}, tag="noise"),
              placed(tokens["xrd3"], {"vss": "0"}, tag="noise"),
              placed(tokens["xrd4"], {"vss": "0"}, tag="noise"),
              f"ibottom 0 bottom_top dc {divider:.6e}"]
    outputs = {"q1": "v(e1)", "q2": "v(e2)", "r3": "v(r3_top)", "r4_r5": "v(string_top)",
               "rd1": "v(rd1_top)", "divider_bottom": "v(bottom_top)"}
    lines += [".control", "* Sparse 1.3, because KLU breaks .noise", "option sparse", temperature_lines(temp), "op"]
    # each noise analysis leaves its spectrum in the first of two new plots, noise1, noise3 and on
    for index, (name, output) in enumerate(outputs.items()):
        lines += [f"noise {output} vbase {NOISE_DECADE}", f"setplot noise{2 * index + 1}",
                  f"wrdata noise_{name}.txt onoise_spectrum"]
    lines.append(".endc")
    return "\n".join(lines), list(outputs)


def amplifier_noise_deck(level):
    lines = [amplifier_fixture(level["divider"])]
    for bit in range(model.DAC_BITS):
        high = (model.DAC_MIDDLE >> bit) & 1
        lines += [f"vd_{bit} d_{bit} 0 dc {'{vdd}' if high else '0'}", f"vdb_{bit} db_{bit} 0 dc {'0' if high else '{vdd}'}"]
    lines += [".control", "* Sparse 1.3, because KLU breaks .noise", "option sparse", temperature_lines(design.T_NOMINAL),
              *fixture_levels(level), "op", f"noise v(vref) vcp {NOISE_DECADE}", "setplot noise1", "wrdata noise_amplifier.txt inoise_spectrum", ".endc"]
    return "\n".join(lines)


def noise_parameters(folder, names):
    densities, frequency = {}, None
    for name in names:
        frequencies, (density,) = read_table(folder / f"noise_{name}.txt", 1)
        if frequency is not None and (frequencies.shape != frequency.shape or not np.allclose(frequencies, frequency)):
            raise ModelError(f"noise_{name}.txt has other frequencies")
        frequency = frequencies
        densities[name] = model.finite(f"{name} noise", density).tolist()
    densities["frequency"] = frequency.tolist()
    return densities


# all blocks

def core_parameters(bench):
    """What the model needs for VREF: the npn pair, the resistors and the PWL cells."""
    parameters = {"temps": list(TEMPS), "vb_injection": [0.0] * len(TEMPS)}
    _, values = bench.run("block_npn_first", npn_deck())
    parameters |= npn_parameters(values)
    _, values = bench.run("block_resistors_first", resistor_deck(first_levels()))
    parameters |= resistor_parameters(values)
    levels = core_levels(parameters)
    _, values = bench.run("block_resistors", resistor_deck(levels))
    parameters |= resistor_parameters(values)

    # the pair read again with its collectors where the cascodes hold them
    _, values = bench.run("block_collectors", collector_deck(core_levels(parameters)))
    parameters |= collector_parameters(values)
    _, values = bench.run("block_npn", npn_deck(parameters["collectors"]))
    parameters |= npn_parameters(values)

    levels = core_levels(parameters)
    bench.run("block_pwl", pwl_deck(levels))
    parameters |= pwl_parameters(bench.folder)
    parameters["levels"] = levels
    return parameters


def all_parameters(bench):
    parameters = core_parameters(bench)
    parameters |= amplifier_in_loop(bench)

    deck, names = noise_deck(parameters)
    bench.run("block_noise", deck)
    bench.run("block_amplifier_noise", amplifier_noise_deck(core_levels(parameters, [design.T_NOMINAL])[0]))
    parameters["noise"] = noise_parameters(bench.folder, names + ["amplifier"])
    parameters["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    return parameters
