"""cal bench: the whole reference from a 1 us supply ramp with a 2 MHz clock, and its offset after
calibration.

The deck is benches/inc/cal_top.inc and cal_measure.inc around the IP, as the review decks have
it, with the offset injection of vos_inject.inc. A run that stops in the npn model with a timestep
too small is run again with a shorter step limit: at slow_cold the power-up stopped in one or two
of 20 mismatch samples, 0.5 us after the ramp, where the bias loop's start-up kick turns the core
on, and the sample that stopped moved with the step limit and with the kick's size.
"""

import os
import sys

from . import settle
from .ngspice import Bench, SimulationError

# the transient's step limit, first and after each stall
STEPS = ("20n", "10n", "7n")
TRAN = "tran 5n 34u 0 10n"
FIGURES = ("vos_pre_mv", "vos_signed_mv", "vos_mv", "ready_us", "code", "vref_v")


def deck(bench):
    """The calibration deck with the step limit left as {step}."""
    parameter = os.environ.get("SIGNOFF_VOS_INJECT", "0")
    parts = [settle.include(bench, "fsm.inc"), settle.include(bench, "faitrim.inc"),
             settle.include(bench, "codes.inc"), f".param vos_inject={parameter}",
             settle.include(bench, "vos_inject.inc"), settle.include(bench, "cal_top.inc"),
             settle.include(bench, "cal_measure.inc")]
    text = "\n".join(parts)
    if text.count(TRAN) != 1:
        raise SimulationError(f"cal_top.inc has no single '{TRAN}' line to set the step limit in")
    return text.replace("{", "{{").replace("}", "}}").replace(TRAN, "tran 5n 34u 0 {step}")


def run(bench):
    template = deck(bench)
    for attempt, step in enumerate(STEPS):
        try:
            _, values = bench.run(f"cal_{attempt}", template.format(step=step), minutes=30)
        except SimulationError:
            log = bench.folder / f"cal_{attempt}.log"
            stalled = log.exists() and "timestep too small" in log.read_text().lower()
            if not stalled or attempt + 1 == len(STEPS):
                raise
            print(f"cal_{attempt} stopped with a timestep too small at a {step} step limit", file=sys.stderr)
            continue
        return values, attempt
    raise AssertionError("unreachable")


def main():
    bench = Bench()
    values, retries = run(bench)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SimulationError(f"the cal deck printed no {missing[0]}")
    print(f"stall_retries = {retries}")
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
