"""Deck text for the whole analog cell, shared by the command benches."""

from . import design

CODE_PINS = [f"k0_{bit}" for bit in range(8)] + [f"k1_{bit}" for bit in range(5)] + [f"k2_{bit}" for bit in range(5)]
DAC_PINS = [f"dac_{bit}" for bit in range(6)]
PORTS = ["vdda", "vddd", "vss", "vref", "vref", *CODE_PINS, "cal", "eq", "lclk", "half", *DAC_PINS, "comp", "trip", "aok"]

# npn collector and emitter nodes, for the Vce figure
VCE_PROBES = {
    "q1": ("xdut.xcore.c1", "xdut.xcore.e"),
    "q2": ("xdut.xcore.c2", "xdut.xcore.e2"),
}


def code_levels(codes):
    """Logic level (0 or 1) of each code pin for the codes (k0, k1, k2)."""
    levels = {}
    for name, code, bits in zip(("k0", "k1", "k2"), codes, design.BITS):
        if not 0 <= code < 2 ** bits:
            raise ValueError(f"{name} = {code} is outside 0 to {2 ** bits - 1}")
        levels.update({f"{name}_{bit}": (code >> bit) & 1 for bit in range(bits)})
    return levels


def static_pins(codes, dac=32):
    """Sources for the code pins and a closed-loop calibration interface, each through 1 kOhm."""
    levels = code_levels(codes) | {"cal": 0, "eq": 0, "lclk": 0, "half": 0}
    levels |= {f"dac_{bit}": (dac >> bit) & 1 for bit in range(6)}
    lines = []
    for pin, level in levels.items():
        lines.append(f"v{pin} {pin}_drive 0 dc {{{level}*vddd}}")
        lines.append(f"r{pin} {pin}_drive {pin} 1k")
    return "\n".join(lines)


def instance():
    """The analog cell with its divider sensing at the output, as the IP ties it."""
    return "xdut " + " ".join(PORTS) + " faitrim_analog"


def analog_dc(codes):
    """The analog cell with the loop closed, static pins and a 5 pF load. The supplies ramp in a transient."""
    return "\n".join([
        ".param ramp_time=1u",
        "vdda vdda 0 dc {vdd} pwl(0 0 {ramp_time} {vdd})",
        "vddd vddd 0 dc {vddd} pwl(0 0 {ramp_time} {vddd})",
        "vss vss 0 dc 0",
        instance(),
        "cload vref 0 5p",
        static_pins(codes),
    ])


def alter_codes(codes, vddd):
    """Control lines that move the code pins' sources to new codes."""
    return "\n".join(f"alter v{pin} dc = {level * vddd}" for pin, level in code_levels(codes).items())
