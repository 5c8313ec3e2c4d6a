"""cal bench: the whole reference from a 1 us supply ramp with a 2 MHz clock, and its offset after
calibration.

The deck is benches/inc/cal_top.inc and cal_measure.inc around the IP, as the review decks have
it, with the offset injection of vos_inject.inc. The first run integrates with the trapezoidal
rule (ngspice.TRAPEZOIDAL). A run that stops in the npn model with a timestep too small is run
again under gear, and then with shorter step limits: at slow_cold the power-up stopped in one or
two of 20 mismatch samples under gear, 0.5 us after the ramp, where the bias loop's start-up kick
turns the core on, and the sample that stopped moved with the step limit and with the kick's size.
"""

import os
import sys

from . import settle
from .ngspice import TRAPEZOIDAL, Bench, ahead_of_tran, at_step_limits, print_figures, run_through_stalls

# the transient's step limit, first (trapezoidal) and after each stall (gear)
STEPS = ("20n", "20n", "10n", "7n")
TRAN = "tran 5n 34u 0 10n"
FIGURES = ("vos_pre_mv", "vos_signed_mv", "vos_mv", "ready_us", "code", "vref_v")


def deck(bench):
    """The calibration deck, with the step limit of cal_top.inc."""
    parameter = os.environ.get("SIGNOFF_VOS_INJECT", "0")
    return "\n".join([settle.include(bench, "fsm.inc"), settle.include(bench, "faitrim.inc"),
                      settle.include(bench, "codes.inc"), f".param vos_inject={parameter}",
                      settle.include(bench, "vos_inject.inc"), settle.include(bench, "cal_top.inc"),
                      settle.include(bench, "cal_measure.inc")])


def decks(bench):
    """The deck once for each try, the first with the trapezoidal rule."""
    text = deck(bench)
    first = at_step_limits(ahead_of_tran(text, TRAN, TRAPEZOIDAL), TRAN, STEPS[:1])
    return first + at_step_limits(text, TRAN, STEPS[1:])


def run(bench):
    return run_through_stalls(bench, "cal", decks(bench))


def main():
    bench = Bench()
    values, retries = run(bench)
    print_figures("cal", values, FIGURES, retries)
    return 0


if __name__ == "__main__":
    sys.exit(main())
