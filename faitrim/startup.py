"""startup bench: the whole reference from a 0 V supply with the calibration clock idle, from
benches/inc/startup_top.inc.

A run that stops in the npn model with a timestep too small is run again with a shorter step
limit: at slow_cold with a 1 us ramp the power-up stopped at 1.49 us, where the bias loop's
start-up kick turns the core on, as the calibration deck's did.
"""

import os
import sys

from . import settle
from .ngspice import Bench, at_step_limits, print_figures, run_through_stalls

# the transient's step limit, first and after each stall
STEPS = ("50n", "20n", "10n")
TRAN = ".tran 20n {ramp+40u} 0 50n"
FIGURES = ("vref_v", "ready_max_v", "vref_peak_v", "vce_q1_max_v", "vce_q2_max_v", "vce_max_v")


def deck(bench):
    """The startup deck, with the step limit of startup_top.inc."""
    ramp = os.environ.get("SIGNOFF_RAMP", "1u")
    return "\n".join([settle.include(bench, "fsm.inc"), settle.include(bench, "faitrim.inc"),
                      settle.include(bench, "codes.inc"), f".param ramp={ramp}",
                      settle.include(bench, "startup_top.inc")])


def main():
    bench = Bench()
    values, retries = run_through_stalls(bench, "startup", at_step_limits(deck(bench), TRAN, STEPS))
    print_figures("startup", values, FIGURES, retries, digits=7)
    return 0


if __name__ == "__main__":
    sys.exit(main())
