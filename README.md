# faitrim

faitrim is a curvature-compensated 1.2 V bandgap reference for IHP SG13G2. A Brokaw core of
npn13G2 makes VBE plus a PTAT term, and two piecewise-linear (PWL) cells add current into the
PTAT node above 15 C and above 70 C, so that each of the three temperature segments gets its own
slope (after "A Piecewise-Linear Compensated Bandgap Reference", sections 2 and 3). A two-stage
Miller OTA closes the loop. At power-up a 6-bit successive-approximation search through a
StrongARM latch nulls the OTA's offset before READY is raised. The analog part runs from VDDA
(2.7 to 3.6 V) on sg13_hv devices, and the calibration logic from the 1.2 V core supply VDDD.

```
            VDDA                                          VDDA    VDDA
             |                                             |       |
   +------ bias -------+ PTAT and flat currents           RL      RL
   | start-up branch   |-------------+              CP ----+       +---- CN
   | analog_ok --------|---> FSM reset             cascode |       | cascode
   +-------------------+                                   Q1 x4  Q2 x32
 VREF <-+-- OTA stage 2 <-S2-- stage 1 (Y) <-- IN+=CP       |      R3
        |    | Miller C       | trim DAC      IN-=CN       +--E---+
        |    |                +--> StrongARM --> FSM (d_cosim)   R4 (K0 trim)
        +-- divider --> VB (bases, 0.86 VREF)           A (PTAT) -+-- R5 -- VSS
                   +--> VT2 --> PWL2 --+                          ^
                   +--> VT1 --> PWL1 --+---- sourced current -----+
```

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDDA | supply | 2.7 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | calibration logic and the low side of the level shifters |
| VSS | ground | | the one ground and substrate |
| VREF | output | 1.2 V | reference, for a 5 pF load |
| CLK | input | VDDD | 2 MHz calibration clock, may be idle |
| RST_N | input | VDDD | low holds the loop closed; calibration starts when it is released. Hold it low until VDDA is in range and steady |
| READY | output | VDDD | high once calibration is done and VREF has settled |
| K0[7:0] | input | VDDD, static | PTAT slope (R4) |
| K1[4:0], K2[4:0] | input | VDDD, static | slope added above 15 C and above 70 C |

The FSM is held in reset while RST_N is low, while the bias is not running or VDDA is below about
2.35 V, and while VDDD is below about 0.99 V (rising thresholds 2.315 to 2.395 V and 0.988 to 0.993 V
over the three corners, schematic, `signoff sim signoff/faitrim.toml bias --corner CORNER`, read
where analog_ok crosses half of VDDA). In reset the loop is closed on DAC mid code, so the
reference runs uncalibrated. A clock that stops for about 4 us during the search closes the loop,
and the search starts again when the clock returns. If VDDD is lost while VDDA stays up,
the calibration up-shifters are gated off by analog_ok on the VDDA side, so cal, eq, lclk and half
fall and the DAC returns to mid code whatever the shifters' latches still hold. Rows vddd_loss_loop
and vddd_loss_code check that the loop is closed on code 32 from 2 us after analog_ok falls (review
run vddd_loss at tt).

## Results

The figures below are from the whole sign-off run of this circuit: `make test` on a clean clone
(run "CI" below; its report, table and run logs are copied to build/run_ci5), with npn_array and
ota_input simulated from their extracted layouts and every other cell from its schematic, at the
corners of the specification: tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, worst-case passives
and npn) and fast_hot (ff, 3.6 V, 125 C, best-case passives and npn). Rows with samples use 20
fixed-seed mismatch samples at each corner unless the row says otherwise. The run ended SIGNOFF
OPEN: every row that failed is in signoff/pending, and the four planted faults were caught.

| row | limit | tt | slow_cold | fast_hot | run | status |
|---|---|---|---|---|---|---|
| tc (box method, -40 to 125 C, after trim) | at most 15 ppm/C | 0.92 | 1.69 | 1.14 | CI | met |
| tc_stretch | at most 8 ppm/C | 0.92 | 1.69 | 1.14 | CI | met |
| tc_mismatch (10 samples at tt), trim_codes_inside | at most 15 ppm/C, no code at an end | 0.99 to 3.82, 0 | | | CI | met |
| vref_typical, vref (trimmed, calibrated) | 1.188 to 1.212 V, 1.176 to 1.224 V | 1.2000 | 1.1978 | 1.2004 | CI | met |
| settle (ramp start to VREF within 0.1 %) | at most 40 us | 28.71 | 29.71 | 29.21 | CI | met |
| supply_current (after calibration; the row is at tt) | at most 100 uA | 44.9 | 33.1 | 63.2 | CI | met |
| psrr at 1 kHz | at least 50 dB | 53.2 | 52.0 | 53.4 | CI | met |
| phase_margin, 5 pF | at least 55 deg | 64.9 | 70.7 | 61.1 | CI | met |
| noise, 0.1 to 10 Hz (.noise estimate) | at most 10 uVrms | 7.44 | 6.56 | 8.80 | CI | met |
| npn_vce (trimmed, in operation) | at most 0.6 V | 0.456 | 0.437 | 0.473 | CI | met |
| pair_offset_sigma (20 samples at tt) | at most 3 mV | 1.39 | | | CI | met |
| trim_span_low, trim_span_high | at least 10 mV | 11.10, 10.80 | 11.58, 11.28 | 10.93, 10.62 | CI | met |
| cal_ends (9.5 mV injected at each end) | at most 0.4 mV | 0.050 | 0.166 | 0.093 | CI | met |
| decision_error (20 samples at tt) | at most 0.3 LSB | 0.328 | | | CI | open |
| dac_dnl, dac_monotonic (20 samples at tt) | at most 0.5 LSB, none | 0.388, 0 | | | CI | met |
| offset_cal (worst of 20 samples) | at most 0.4 mV | 0.185 | 0.330 | 0.242 | CI | met |
| startup (1 us, 100 us ramps, clock idle) | 1.14 to 1.26 V | 1.1997 | 1.2051 | 1.1936 | CI | met |
| startup_overshoot (peak of VREF) | at most 1.26 V | 1.2117 | 1.2153 | 1.2066 | CI | met |
| startup_vce (largest npn Vce during power-up) | at most 1.4 V | 1.285 | 1.284 | 1.141 | CI | met |
| shifter_gate (gated shifter with analog_ok low) | at most 0.1 V | 1.6 nV | 6 pV | 1.4 uV | CI | met |
| vddd_loss_loop, vddd_loss_code | loop closed, code 32 | 1, 32 | | | CI | met |
| vddd_after_vdda (READY while VDDD rises) | at most 0.1 V | 0.84 uV | | | CI | met |
| clock_pause (8 us pause in the last bit) | at most 0.4 mV | 0.114 | | | CI | met |
| ramp_calibration (100 us ramp to 3.6 V, 5 mV injected) | at most 0.4 mV | 0.042 | | | CI | met |
| rules: LU.b, wide-metal spacing (drawn GDS) | at most 20 um, none | 11.24 um, 0 | | | CI | met |
| pwl1_slope_lowest, pwl2_slope_lowest (code 0) | 10 to 17 uV/K | 13.08, 13.22 | 12.75, 12.82 | 13.39, 13.63 | CI | met |
| pwl1_slope_highest, pwl2_slope_highest (code 31) | 33 to 48 uV/K | 39.49, 40.05 | 37.48, 38.01 | 40.50, 41.13 | CI | met |
| logic_bench, logic_reset (Icarus) | no failure, no unknown output | 0, 0 | | | CI | met |
| route_violations (stock OpenROAD flow) | none | 0 | | | CI | met |
| setup and hold slack, 5 % derate (slow and fast corners of the flow) | at least 0 ns | setup 118.9 and 119.4, hold 0.384 and 0.132 | | | CI | met |

The comparator's decision error misses its limit by a little: 0.328 LSB in 2 of 20 samples at
tt. The offset after calibration, which that error feeds, holds at every corner. The Python model
and its agreement row are not built yet and stand in signoff/pending with the decision error
(doc/design_review.rst, C1, and doc/failures.md).

The trimmed curves and the power-up with calibration are in doc/vref_temperature.png and
doc/power_up.png, drawn by `make plots` from run CI.

### Calibration comparator and trim DAC

Each bit of the search takes four clock cycles. It starts with y shorted to the mirror node m of
stage 1 while eq is high for half a cycle. Stage 1 then integrates its output current on y for
1.25 us, and the comparator reads y against m when lclk rises for the last cycle. Two matched NMOS
followers (8u/2u, each on a 25 nA sink of 2u/16u) drive the StrongARM through sample switches that
open when lclk rises, and the StrongARM (16u/1u inputs, 2u/1u cross-coupled pairs) is clocked from
the delayed lclk, so its kick lands on the held gates (40 fF each) and never reaches y. y is shorted
to m again just after the latch clock, so it starts the next bit near m whatever the last code
did. While eq is high both followers sink another 200 nA, so they are back at y's level when a bit
starts. The latch's bias runs whenever the bias block does (0.5 uA), so the followers are at their
operating point when the first bit starts.

The trim DAC is an M-2M ladder of 2u/20u NMOS units, two in each series element and four in each
leg, fed with 0.3 uA. Each leg goes to y or to m, and each y switch is a transmission gate, so that
a leg keeps its current when y swings low at 2.7 V.

### Calibration logic

rtl/faitrim_cal.sv is checked by the fsm bench, a self-checking Icarus testbench
(tests/cases/faitrim_cal_tb.sv) around a behavioural amplifier and latch with an offset, a stage-1
gain and a latch offset of their own. It runs offsets over the whole DAC range and beyond both
ends, both sides of every half-LSB boundary, resets and clock pauses in every phase of every bit
with a modelled watchdog, and analog_ok falling mid-search, and it counts every output that is
unknown after reset. flow/run.sh takes the same RTL through the stock OpenROAD flow on the kit's
1.2 V standard cells, at 2.5 MHz with a 5 % derate on cells and nets, and reads the slack at the
slow and fast corners from the routed design.

## Use

The project needs ngspice 45 with its d_cosim library, Icarus Verilog, Magic 8.3 for the drawn
cells, KLayout's Python module for the rule script, OpenROAD-flow-scripts under `FLOW_HOME` (with
OpenROAD and Yosys) for the logic, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages
in requirements.txt, and the sign-off command `signoff`,
which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

    make          # trim search and the whole reference at the typical corner
    make test     # pytest, then signoff run on every configuration in signoff/

`make` prints the trim codes, the trimmed temperature coefficient and VREF, and the READY time of
the whole circuit with the calibration logic in the loop. `make review` runs the start-up and
clock cases of the design review at tt (doc/design_review.rst), and `make flow` takes the
calibration logic through the OpenROAD flow into build/flow. After a sign-off run, `make dice`
runs 1,000 dice of the Python model with the mismatch that the transistor runs measured
(build/dice), and `make plots` draws the datasheet's plots from the runs and the dice. `.ci/run` installs what the tests
need and calls `make test`. A whole sign-off run takes about 70 minutes on 8 cores, most of it in
the 60 whole-circuit calibration runs.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written ngspice subcircuits |
| rtl/ | the calibration FSM (SystemVerilog) |
| flow/ | the script and settings that take the FSM through the stock OpenROAD flow |
| benches/ | ngspice testbenches, with the d_cosim wrapper of the FSM in benches/inc/ and the review runs in benches/review/ |
| faitrim/ | trim search, the model of VREF, offset and noise with its block benches and dice, measurements, plots and the layout rule script (Python) |
| layout/ | Magic Tcl scripts of the drawn cells, and the script that draws their pictures |
| tests/ | pytest, with tests/cases/ for our own inputs and tests/faults/ for the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
