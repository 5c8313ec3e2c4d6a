Design review
=============

The plan was reviewed before design by readers who had only the specification, the limits and
the plan. They worked cases by hand against the kit's model cards and ran no simulation. The
table keeps each failing case they showed, the fix that went into the design, and the test or
run that now covers it. A second reading of the plan later added the cases S1 to S3.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The PWL output was an NMOS mirror that sank current from node A, so above T1 and T2 it
       lowered VREF where the concave curve needs a steeper rise. The box grew to 3.1 to 4.1 mV.
     - The rectified current is turned round in a PMOS mirror and sourced into node A.
     - pwl bench (slope with its sign), tc row.
   * - R2
     - high
     - The core was sized for a silicon bandgap. With the kit's npn13G2 (VBE 0.784, 0.705 and
       0.591 V at -40, 27 and 125 C) the flat point needs a PTAT gain near 6.3 and VB near 1.05 V.
     - PTAT gain about 6.3 (R3 10.8 kOhm, R4 about 4 kOhm with a 6-bit trim, R5 30 kOhm), VB at
       0.87 VREF, knees of about 25 uV/K.
     - tc, vref and vref_typical rows. The tc bench prints the codes and how many sit at an end
       of their range.
   * - R3
     - high
     - A PTAT DAC current gave an LSB of 0.32 mV cold and 0.55 mV hot, and a truncating search
       left up to one LSB.
     - Temperature-flat DAC current against a flat pair gm, and a half-LSB step during every
       comparison so that the search rounds.
     - offset_cal and cal_ends rows, dac bench.
   * - R4
     - high
     - A PTAT correction of a flat threshold offset drifts as Vos (T/Tcal - 1) away from the
       calibration temperature. A 4 mV die moved VREF by about 1.9 mV over the range.
     - The flat correction of R3. The offset reaches VREF as about 0.71 Vos.
     - Model run over calibrated dice, not built yet (listed in signoff/pending).
   * - R5
     - high
     - With VREF at 0 V both collectors carry nothing and the loop has a stable zero-current
       state, which an offset of one sign holds.
     - A core start-up pulls VB up while no collector current flows. Up-shifters read mid code
       while VDDD is absent.
     - startup row. Start-up with the offset at both ends and the DAC forced to 0 and 63 under
       make review.
   * - R6
     - high
     - An idle clock is no reset, so a random state with S2 open could persist, and so could a
       clock that stops mid-search.
     - The FSM reset is RST_N and analog_ok. Every state but the search closes the loop. A VDDA
       clock watchdog closes it after about 4 us without a latch clock edge.
     - startup row (RST_N high, clock idle). Clock stop under make review.
   * - R7
     - medium
     - The wait was counted from reset, so with a 100 us ramp and a running clock the search ran
       at 0.26 V of supply.
     - analog_ok (bias running, VDDA above about 2.4 V) holds the FSM in reset.
     - 100 us ramp with the clock running under make review.
   * - R8
     - medium
     - Stage 1 settles with about 1 us in open loop, so after a railed trial small residuals were
       decided wrongly.
     - y is equalised to the held copy of x at the start of each bit.
     - offset_cal row. The cal bench prints the final code.
   * - R9
     - medium
     - In a 2 uA PWL cell the pair's own 2/gm exceeded the trimmed resistor, so the code moved the
       slope by a third and the pair compressed near 125 C.
     - 4 uA tail, degeneration at least five times 2/gm, scaled PMOS output mirror.
     - pwl bench (slope at the lowest and highest K codes).
   * - S1
     - high
     - VDDD rising after VDDA with RST_N high gave no reset, because both reset terms rose with
       VDDD and nothing sensed VDDD. The flops could wake in the done state with READY high and
       a random code.
     - analog_ok also requires VDDD above about 0.99 V (falling 0.93 V), sensed from the VDDA side
       in the bias, so the FSM is held in reset while VDDD rises or dips.
     - vddd_after_vdda row (READY stays low from a wake in the done state). The vddd_last and
       vddd_dip runs under make review, from three wake states and a 2 us dip to 0.7 V.
   * - S2
     - high
     - A clock that paused during a bit and resumed let the latch decide without a fresh
       equalisation, and READY rose on a wrong code. A pause in the last bit let its stale
       decision through the trip synchroniser into the settling wait (code 33, 0.471 mV).
     - A watchdog trip during the search or the settling wait returns the FSM to mid code and
       the wait before the search.
     - clock_pause row (pause in the last bit). Icarus tests of a trip mid-search and in the
       last bit (tests/test_fsm.py). Pauses in each phase of a bit under make review.
   * - S3
     - medium
     - With a 100 us ramp to 3.6 V and the clock running, the search ran while VDDA still rose.
       The held copy of x already sits on a capacitor to VDDA, but the comparator followers
       could fall only at 25 nA, so after a bit that took y up the next decision was wrong
       (0.591 mV with 5 mV injected at 3.6 V).
     - Both followers get another 200 nA sink while eq is high, so each bit starts from y and
       the copy alike. RST_N should still be held low until VDDA is in range and steady.
     - ramp_calibration row (100 us ramp to 3.6 V, clock running, RST_N high, 5 mV injected).

Review runs
-----------

`make review` runs the cases that no row of the specification covers, at tt on the schematic.
The outcomes below are from `signoff sim signoff/faitrim.toml review_NAME --corner tt` of this
revision's circuit, with the sign-off configuration's solver settings (gear, KLU). Each run passes when
VREF is within 1.14 to 1.26 V after start-up, the offset after calibration is at most 0.4 mV,
READY never rises on a wrong code and the loop closes when the clock stops.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - run
     - outcome
     - figures
   * - cal_reference (plain calibration)
     - pass
     - analog_ok 1.86 us, READY 21.71 us, code 32, 0.126 mV, VREF 1.1954 V
   * - startup_vos_low, startup_vos_high (1 us and 100 us ramps, clock idle)
     - pass
     - VREF 1.2020 V and 1.1887 V, READY at most 2.8 uV
   * - startup_code0, startup_code63 (DAC forced to an end, 1 us and 100 us)
     - pass
     - VREF 1.1876 V and 1.2028 V, 1.14 V reached at 0.83 us (1 us ramp) and about 60.7 us
       (100 us ramp). The 100 us code 0 run first stopped with a timestep too small at 53.5 us
       and runs with a 20 ns step limit.
   * - clock_stop (clock stops mid-search)
     - pass
     - watchdog trip at 13.53 us, loop closed, READY at most 6 uV, VREF 1.1972 V
   * - pause_equalise, pause_integrate, pause_latch (8 us pauses)
     - pass
     - trip 13.52 to 15.03 us, search restarted, READY 38.0 to 39.2 us, code 32, 0.126 mV
   * - pause_integrate_last (8 us pause in the last bit)
     - fail, then pass
     - first READY 29.71 us on code 33 with 0.471 mV. After the fix READY 43.21 us, code 32,
       0.126 mV
   * - ramp_clock, ramp_clock_reset (100 us ramp to 3.6 V, 5 mV injected)
     - fail, then pass
     - first code 45 with 0.435 mV (RST_N high). After the fix code 46 with 0.148 mV, with RST_N
       high from the start and with RST_N released after the ramp. analog_ok rose at 2.389 V.
   * - vddd_first (VDDD before VDDA)
     - pass
     - READY and cal stay below 5 uV until analog_ok, READY 41.71 us, code 32, 0.126 mV
   * - vddd_last_done, vddd_last_search, vddd_last_seed (VDDD after VDDA, three wake states)
     - pass
     - READY at most 0.9 uV while VDDD rises, analog_ok at VDDD 1.074 V, READY 48.71 us,
       code 32, 0.126 mV
   * - vddd_loss (VDDD lost in the middle of the search, 5 mV injected)
     - fail, open
     - analog_ok fell at VDDD 0.663 V, but the VDDA side kept cal high and the half-finished
       code 44 (the shifters hold their state without VDDD). The watchdog closed the loop 4.5 us
       after VDDD began to fall, VREF 1.1947 V. A clear of the shifters from analog_ok fixed
       this run but made slow_cold power-ups stop in ngspice, so it was taken out
       (doc/failures.md)
   * - vddd_dip (VDDD to 0.7 V for 2 us)
     - pass
     - analog_ok fell at 0.758 V and rose again at 1.157 V, READY again at 49.71 us, code 32

The search can start below the 2.7 V supply minimum when RST_N is tied high, because analog_ok
rises near 2.35 V. At tt the 100 us ramp gives the same code with RST_N tied high as with it
released after the ramp, but only tt was run, so the port table keeps the rule that RST_N is
held low until VDDA is in range and steady.

Findings on the first cut
-------------------------

A second review read the whole first cut and ran the CI, the cal bench at tt with the offset at
both ends, the tc bench at tt over mismatch samples and the cal bench at fast_hot over 40
samples. Its findings carry the ids C1 to C8. For each, the table gives the failing case as it
was first seen, the fix, and the figure after the fix with the run that made it. "Drawn" marks
a run in which npn_array and ota_input are simulated from their extracted layouts and every
other cell from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - figure after the fix, and its run
C_ROWS_HERE
