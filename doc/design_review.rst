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
     - `make dice`, the model over 1,000 calibrated dice (datasheet, Model).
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
     - clock_pause row (pause in the last bit). logic_bench row: the fsm bench pauses the clock,
       high and low, in every phase of every bit, with a modelled watchdog. Pauses in each phase
       of a bit under make review.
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
The outcomes below are from `signoff sim signoff/faitrim.toml review_NAME --corner tt`, with the
sign-off configuration's solver settings (gear, KLU), of the circuit before the search took four
clock cycles a bit. On the circuit with four cycles a bit the pause runs and clock_stop were run
again: each pause lands in the phase its deck names, trips the watchdog and ends on code 32 with
0.114 mV, READY 49.5 to 56.2 us, and clock_stop trips at 18.53 us with the loop closed and VREF
1.1975 V (runs build/rev_pause_equalise, build/rev_pause_integrate, build/rev_pause_latch,
build/rev_pause_integrate_last and build/rev_clock_stop). The other runs were not repeated. Each run passes when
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
other cell from its schematic. The run CI is `.ci/run` on a clean clone of the revision just before the error
amplifier gained 8 pF on x (the phase margin entry of doc/failures.md), which ends in the whole
sign-off run; its figures are quoted only where that capacitor cannot move them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - figure after the fix, and its run
   * - C7
     - After the three-temperature trim, the tc bench at tt over mismatch samples 1 to 7 gave
       10.6, 10.2, 7.7, 2.0, 22.1, 24.7 and 88.0 ppm/C, three over the 15 ppm/C limit, and five
       left K0 at an end of its range. Before trim, 40 fast_hot samples spread VREF from 1.121 to
       1.256 V (sigma 31 mV). Q1 was one npn13G2, and the kit draws the area of every instance on
       its own, so the ratio carried about 10.6 % of error.
     - Q1 and Q2 are 4 and 32 instances of one unit in a 6 x 6 common centroid with a dummy
       ring (npn_array, drawn). K0 has 8 bits at the same 0.55 mV step, R5 and the divider were
       set again for code 128 at tt, and K0's switches are 0.05 of their segment. Rows
       tc_mismatch and trim_codes_inside of our configuration hold the trim over 10 samples.
     - Over the same 10 samples at tt the untrimmed VREF at 27 C spreads from 1.1844 to 1.2084 V
       (sigma 7.2 mV, about 13 K0 steps), against 1.121 to 1.256 V at fast_hot before. After the
       trim K0 lands between 111 and 161 of 0 to 255, no code of K0, K1 or K2 sits at an end of
       its range, and the tc is 1.04 to 2.11 ppm/C (drawn, `signoff sim signoff/faitrim.toml tc
       --corner tt --samples 10`, run build/run_tc_mm10b, whose sample 4 stopped in ngspice at
       every ramp; that sample gave 1.14 ppm/C in the run CI, whose tc bench has a third ramp).
       With the trim search taking its terms from the block model, the same 10 samples give
       1.21 to 2.30 ppm/C with K0 from 116 to 183 and no code at an end of its range (drawn,
       same command, run build/run_tc_model10).
   * - C1
     - At the last bit the follower difference at the latch clock was only 13 to 17 mV, about 30
       to 40 mV a trim LSB, against an estimated 10 to 20 mV sigma of comparator offset. Decisions
       erred by up to 0.85 LSB (fast_hot sample 14 on code 27 with 0.426 mV). The eq switch and
       its dummy switched one inverter apart. A new decision bench, which finds the input offset at
       which the decision at code 32 flips after a bit at code 0 or 63, first gave 1.016 LSB at tt
       over 20 samples (schematic, `signoff sim signoff/faitrim.toml decision --corner tt`).
     - The comparator now equalises y to the first stage's mirror node m and compares y with m, in
       place of the held copy of x, so its offset no longer rides on a second stored level. The
       StrongARM's gates are sampled through switches that open at the latch clock, so its kick
       never reaches y, and eq has no dummy. The y switches of the DAC are transmission gates,
       because a PMOS alone stopped conducting when y swung low at 2.7 V. The search waits 15
       clock cycles after reset, since at slow_cold VREF slews up from the power-up hold for
       about 5 us and the first decision had been taken on an unsettled loop (cal bench at
       slow_cold, sample 5, offset before the search 119 mV). Row decision_error of our
       configuration, at most 0.3 LSB over 20 samples at every corner.
     - decision_error 0.266, 0.234 and 0.297 LSB at tt, slow_cold and fast_hot (schematic, `signoff
       sim signoff/faitrim.toml decision --corner CORNER --schematic`, runs build/runs/dec_*_v6).
       On the drawn core the bench's threshold step had to move to the y-side load, and tt then
       gave 0.641 LSB over 20 samples (run build/run_ci3), and offset_cal missed with 0.522,
       0.982 and 0.529 mV at tt, slow_cold and fast_hot (runs build/run_ci7af and
       build/run_ci3). A copy of the worst decision sample showed 8 mV of the StrongARM's 12.7 mV
       offset in its 8u/1u input pair, and a copy of a cal run that stayed on code 32 showed the
       followers still falling at their 25 nA sinks through the whole first bit, because the
       latch's bias started only with cal. The search now takes four clock cycles a bit (1.25 us
       of integration), the StrongARM has 16u/1u inputs and 2u/1u cross-coupled pairs, the
       follower sinks are 2u/16u, and the latch's bias runs whenever the bias block does
       (attempt 7 in doc/failures.md). Over 20 samples a corner the cal bench then gave at most
       0.185 mV at tt, 0.330 mV at slow_cold and 0.242 mV at fast_hot, and one slow_cold sample
       stopped in ngspice at 0.52 us with a timestep too small (drawn core, `signoff sim
       signoff/faitrim.toml cal --samples 20`, run build/run_cal4q). With a 10 ns step limit
       that sample runs through, and the 60 runs give 0.185, 0.330 and 0.242 mV, so
       offset_cal is met (run build/run_cal4r). decision_error then gave 0.328 LSB at tt, 2 of 20
       samples over 0.3 LSB (run build/run_dec5), and with the comparator as it is now it gives
       at most 0.234 LSB (run CI14).
   * - C2
     - No bench read more than codes 0, 32 and 63 of the trim DAC. The M-2M ladder of 1u/10u
       units was estimated at 0.3 to 0.4 LSB sigma of DNL at mid code.
     - A DNL bench steps the DAC through all 64 codes over 20 samples and prints the worst DNL
       against the average LSB and whether any step goes the wrong way (rows dac_dnl, at most
       0.5 LSB, and dac_monotonic). With 1u/10u units it gave 0.551 LSB at tt, so the ladder's
       units are now 2u/20u, four times the area at the same ratio (ota_input redrawn).
     - dac_dnl 0.328, 0.335 and 0.236 LSB at tt, slow_cold and fast_hot, every sample monotonic
       (schematic, `signoff sim signoff/faitrim.toml dnl --corner CORNER --schematic`, runs
       build/runs/dnl_*_2u20u).
   * - C3
     - VREF peaked at 1.557 V 1.0 us into a 1 us ramp at tt, and in the slow_cold stalls every
       npn was saturated. The new rows first gave a peak of 1.562 V at tt and 1.707 V at fast_hot
       (1 us ramp), an npn Vce of 1.622 V at slow_cold, and a stop in ngspice at 94 us of the
       100 us ramp at slow_cold.
     - The bias reports bias_ok (its loop runs and VDDA is above the detector threshold). Until
       then the core's cascode gate and collectors are held low and VREF is pulled down, and the
       hold lets go through a weak inverter into a MiM capacitor. A two-diode clamp keeps the
       cascode gate within two VGS of VB. A power-on pulse gates the hold as well, so that in a
       DC solution the hold is off. Rows startup_overshoot (at most 1.26 V) and startup_vce (at
       most 1.4 V), both ramps, every corner. Six attempts are in doc/failures.md.
     - VREF peak 1.1942 to 1.2153 V, Vce at most 0.63 to 1.29 V, no stalled run (drawn,
       `signoff sim signoff/faitrim.toml startup`, run build/run_su23). Without the 1 TOhm node
       shunt the six start-ups also pass (run build/run_norshunt), but the loop bench at tt finds
       no operating point (run build/run_norshunt2), so the shunt stays with that run named
       beside it. After the 8 pF on x (C1) the 100 us ramp at tt stopped in ngspice at 84 us
       (run build/run_final1); the cause was a floating midpoint in the bias's start-up
       pull-up, now one long PMOS, after which both ramps run through at all three corners:
       VREF peak at most 1.2153 V, Vce at most 1.284 V (runs build/run_su1, build/run_su2).
   * - C4
     - With VDDD lost and VDDA up, the up-shifters held cal high and the half-finished code 44;
       only the watchdog closed the loop.
     - The ten calibration up-shifters are NOR-gated with analog_ok on the VDDA side (lsupg), so
       cal, eq, lclk and half fall and the DAC goes to mid code. Rows vddd_loss_loop and
       vddd_loss_code from the review run, and shifter_gate from the shifter bench at every
       corner.
     - analog_ok fell at 12.448 us with VDDD at 0.663 V, loop closed, code 32 2 us later and at
       the end, VREF 1.1961 V (drawn, `signoff sim signoff/faitrim.toml review_vddd_loss --corner
       tt`, run build/run_tt2). The same deck on the schematic stopped in ngspice at 12.43 us in
       the npn array (run build/run_tt2s).
   * - C5
     - The cal bench read its offset in a fixed 23 to 25 us window and never checked READY, and
       no run went beyond the ends of the DAC.
     - The cal bench prints no figure unless READY is high at the end, rose once and never fell,
       and the search ran exactly once. The offset is read from 1 to 3 us after READY, and the
       offset before the search over the microsecond before cal rises. Review runs
       cal_beyond_high and cal_beyond_low inject +10.5 and -10.5 mV under make review.
     - +10.5 mV arrived as +10.28 mV before the search and ended on code 62 with 0.007 mV;
       -10.5 mV arrived as -10.74 mV and ended on code 1 with 0.069 mV (drawn, `signoff sim
       signoff/faitrim.toml review_cal_beyond_high review_cal_beyond_low --corner tt`, run
       build/run_beyond). The range reaches past both. A copy of the cal deck with RST_N held low stopped with
       "READY is not high" and printed no offset.
   * - C6
     - The bias bench loaded its outputs with ideal sources, the loop bench drove the divider from
       an ideal source, and the offset and dac benches reached their operating point through
       ngspice's transient fallback.
     - Every bias output drives its next stage's devices behind a 0 V ammeter. The loop bench
       opens the loop at the divider top with Middlebrook's double injection, so VREF keeps its
       real load. The offset and dac benches ramp every source from 0 V and read the offset from
       a settled transient (drift between two windows printed).
     - Into their next stages the bias outputs give 1.004 uA (icore and iota), 1.000 uA (iflat),
       4.016 uA (each PWL cell) and 0.507 uA (latch) at tt, and icore spans 0.716 to 1.447 uA over
       the corners (drawn, `signoff sim signoff/faitrim.toml bias`, run build/run_c6). The loop
       bench gives 64.9, 70.7 and 61.1 degrees of phase margin at tt, slow_cold and fast_hot
       (runs build/run_loopcx8a and build/run_loopcx8d). The offset bench gives a sigma of 1.39 mV
       over 20 samples at tt, and the dac bench trim spans of 11.10 and 10.80, 11.58 and 11.28,
       and 10.93 and 10.62 mV with at most 0.02 uV between its two windows (run CI, below).
   * - C8
     - `make` and `make test` needed numpy, scipy, pytest and matplotlib, which only .ci/run
       installed.
     - Both targets build build/venv from requirements.txt when it is missing and run from it;
       .ci/run uses the same target with the system's Python 3.13.
     - In the run CI, .ci/run called `make test` with /usr/bin/python3, which has numpy but not
       scipy, pytest or matplotlib. make built build/venv from requirements.txt and ran the 83
       tests from it, then the sign-off.

Crossings
---------

The specification's three corners pair slow transistors with cold and a low supply, and fast ones
with heat and a high supply. `make crossings` runs each block's shortest bench (bias, pwl, dac,
loop, latch, shifters and startup) where those pairings cross: at slow_cold from our
configuration, at fast_hot with the supply at 2.7 V (`--at vdd=2.7`), and at two corners of
crossings/faitrim.toml, a configuration outside signoff/ that includes ours: ss transistors with
best-case passives and npn, and ff transistors with worst-case ones, both at 3.3 V and 27 C. All
runs are on the drawn core. The slow_cold runs were made before the comparator and DAC changes of
C1 and C2 went in; the sign-off run covers those benches at slow_cold again.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - crossing
     - outcome
     - figures and run
   * - slow_cold
     - pass
     - phase margin 84.8 degrees, startup 1.2051 V with a peak of 1.2153 V and Vce at most
       1.290 V, trim span 11.58 and 11.28 mV, shifter gate 6 pV (run build/crossings/slow_cold)
   * - fast_hot at 2.7 V
     - fail, mended
     - phase margin 31.0 degrees at 4.3 MHz. Startup, trim span, shifter gate, bias, pwl and latch
       benches ran and their rows hold (run build/crossings/fast_hot_2v7). After the fix below,
       63.5 degrees at 1.54 MHz (run build/run_loopcx8b)
   * - ss transistors, best-case passives and npn
     - fail, mended
     - phase margin 25.4 degrees at 4.8 MHz. Startup 1.1961 V with Vce at most 1.321 V, trim span
       11.25 and 10.94 mV, bias, pwl and latch ran (run build/crossings/passives). After the fix,
       61.7 degrees at 1.71 MHz (run build/run_loopcx8e)
   * - ff transistors, worst-case passives and npn
     - fail, mended
     - phase margin 7.7 degrees at 4.8 MHz, after the fix 66.5 degrees at 1.49 MHz (run
       build/run_loopcx8c). Startup 1.2061 V with a peak of 1.2198 V, trim span 10.95 and
       10.65 mV. The latch bench of the first cut's comparator had not finished after 30 minutes
       twice (runs build/crossings/passives and build/cross_latch_pv). With the comparator of C1
       in its final form it runs through: both decisions right on 48 mV at y, watchdog trip
       after 4.65 us, 1.39 uA while searching (run build/cross_latch_pv3)
   * - latch, final comparator
     - pass
     - the latch bench again at the other crossings, both decisions right on 43 to 47 mV at y:
       slow_cold trip after 4.58 us (run build/cross_latch_sc), ss transistors with best-case
       passives 4.13 us (run build/cross_latch_ss), fast_hot at 2.7 V 2.69 us (run
       build/cross_latch_fh). The last is the shortest, and a bit's latch clocks come 2 us apart,
       so the watchdog keeps a margin of about a third there
   * - fast_hot at 2.7 V and both passive crossings, after the PWL changes
     - pass
     - PWL slopes 13.28 to 13.36 / 43.56 to 46.36 uV/K (cell 1) and 10.37 to 10.52 / 33.50 to
       34.54 uV/K (cell 2) at codes 0 / 31 (runs build/crossings_pwl5); loop 73.9 to 86.8 degrees,
       74.4 to 89.0 degrees at K0 = 0 and 255; start-up 1.194 to 1.206 V, peak 1.213 V, npn Vce at
       most 1.328 V (runs build/crossings_ls)
   * - 2.7 V and 125 C, tt, ss and ff
     - fail, mended
     - PSRR at 1 kHz 47.6, 47.0 and 48.1 dB, since the K0 switches' gates followed VDDA. With the
       gates on the rail vg, 59.1, 57.3 and 61.0 dB (row psrr_low_supply_hot, run build/w_ppl)

The three failures had one cause, which the whole sign-off run then showed at the specification's
own corners too (16.1, 14.2 and 23.7 degrees). The first cut's comparator kept a 4 pF copy of x that
sat on x whenever cal was low, and the loop had been compensated with it. The comparator of C1
reads y against m and took that capacitor away, so the crossover moved from about 2.4 MHz to 4.3
to 4.8 MHz, into the pole of the mirror node m. The amplifier then had 8 pF from x to VDDA, which went
when the K0 string was rebuilt for the trim switches' gate rail. With the circuit as it is now, the
loop bench and the startup bench were run again at fast_hot with 2.7 V and at both passive
crossings: the loop crosses at 0.76 to 1.55 MHz with 73.9 to 89.0 degrees at K0 = 0, 128 and 255,
VREF settles at 1.1942 to 1.2062 V, and the npn Vce peaks at 1.326 V during a 1 us ramp with ss
transistors and best-case passives. The 100 us ramp at that crossing stopped at 89 us with a
timestep too small in the npn array, so it has no figure (drawn, runs build/crossings/fast_hot_2v7
and build/crossings/passives).
