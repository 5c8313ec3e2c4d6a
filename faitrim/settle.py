"""settle bench: the trim search, then the whole trimmed reference from a 1 us supply ramp with a 2 MHz clock."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import decks, tc
from .measure import MeasureError, read_table, settle_time
from .ngspice import TRAPEZOIDAL, Bench, run_through_stalls

ROOT = Path(__file__).resolve().parent.parent
STOP = 45e-6
# each run's control lines ahead of its transient, and its step limit
TRIES = ((TRAPEZOIDAL, "20n"), ((), "20n"), ((), "10n"))


def include(bench, name):
    """An include file of the benches, with the files it includes in place and the logic's
    compiled model linked into the run folder."""
    text = (ROOT / "benches" / "inc" / name).read_text()
    # the Bench's own header already includes the hierarchy
    text = re.sub(r"^\.include\s+analog\.inc\s*$", "", text, flags=re.M)
    text = re.sub(r"^\.include\s+(\S+)\s*$", lambda match: include(bench, match[1]), text, flags=re.M)

    def link(match):
        target = Path(match[1].replace("$ROOT", str(ROOT)))
        if not target.exists():
            raise FileNotFoundError(f"{target} is missing: run make rtl")
        place = bench.folder / target.name
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'"./{target.name}"'

    return re.sub(r'"(\$ROOT/[^"]+)"', link, text)


def transient(bench, codes):
    vddd = float(os.environ["SIGNOFF_VDDD"])
    levels = decks.code_levels(codes)
    pins = []
    for pin, level in levels.items():
        pins += [f"v{pin} {pin}_drive 0 dc {level * vddd}", f"r{pin} {pin}_drive {pin} 1k"]
    circuit = "\n".join([
        include(bench, "fsm.inc"),
        include(bench, "faitrim.inc"),
        *pins,
        "vdda vdda 0 pwl(0 0 1u {vdd})",
        "vddd vddd_src 0 pwl(0 0 1u {vddd})",
        "rvddd vddd_src vddd 1",
        "vclk clk_src 0 pulse(0 {vddd} 0.2u 5n 5n 245n 500n)",
        "rclk clk_src clk 1k",
        "xclkwire clk 0 cparasitic c=10f",
        "* RST_N held low until VDDA has settled",
        "vrst rst_src 0 pwl(0 0 2u 0 2.005u {vddd})",
        "rrst rst_src rst_n 1k",
        "xdut vdda vddd 0 vref clk rst_n ready " + " ".join(decks.CODE_PINS) + " faitrim",
        "cload vref 0 5p",
    ])
    # The first run is trapezoidal; a stall in the npn model is run again under gear, and then with
    # a shorter step limit.
    tries = []
    for integration, step in TRIES:
        control = [".control", "save v(vref) v(ready) i(vdda)", *integration, f"tran 5n {STOP} 0 {step}",
                   "linearize v(vref) v(ready) i(vdda)", "wrdata settle.txt v(vref) v(ready) i(vdda)", ".endc"]
        tries.append("\n".join([circuit, *control]))
    (bench.folder / "settle.txt").unlink(missing_ok=True)
    run_through_stalls(bench, "settle", tries, minutes=25)
    time, (vref, ready, current) = read_table(bench.folder / "settle.txt", 3)
    return time, vref, ready, -current, vddd


def figures(time, vref, ready, supply_current, vddd):
    high = np.nonzero(ready > vddd / 2)[0]
    if len(high) == 0 or high[-1] != len(time) - 1:
        raise MeasureError("READY is not high at the end of the run")
    t_ready = float(time[high[0]])
    settled = settle_time(time, vref, 0.0, 1e-3)
    after = time > t_ready + 2e-6
    if np.count_nonzero(after) < 10:
        raise MeasureError("too little of the run is left after READY for the supply current")
    return {
        "t_ready_us": t_ready * 1e6,
        "t_settle_us": max(t_ready, settled) * 1e6,
        "vref_v": float(vref[-1]),
        "idd_ua": float(np.mean(supply_current[after])) * 1e6,
    }


def main():
    bench = Bench()
    codes, spread, _ = tc.search(bench)
    print(f"k0 = {codes[0]}\nk1 = {codes[1]}\nk2 = {codes[2]}")
    for name, value in figures(*transient(bench, codes)).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
