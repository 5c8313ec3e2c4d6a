# faitrim datasheet

faitrim is a 1.2 V bandgap reference IP for IHP SG13G2, for the on-die regulators and
thermal-sensor ADCs of a large digital die. It holds VREF within 15 ppm/C from -40 to 125 C on a
2.7 to 3.6 V supply. A Brokaw core of npn13G2 gives VBE plus a PTAT term, and two
piecewise-linear (PWL) cells add slope above 15 C and above 70 C, so that the curvature of VBE
is cancelled in three segments (after "A Piecewise-Linear Compensated Bandgap Reference",
sections 2 and 3). The error amplifier's offset would otherwise reach VREF through the loop and
upset the trim, so a 6-bit search nulls it at every power-up before READY is raised. The trim
codes then correct curvature only.

## Block diagram

```
            VDDA                                          VDDA    VDDA
             |                                             |       |
   +------ bias -------+ PTAT and flat currents           RL      RL
   | start-up branch   |-------------+              CP ----+       +---- CN
   | analog_ok --------|---> FSM reset             cascode |       | cascode
   +-------------------+                                   Q1 x4  Q2 x32
 VREF <-+-- OTA stage 2 <-S2-- stage 1 (Y) <-- IN+=CP       |      R3
        |    | Miller C       | trim DAC      IN-=CN       +--E---+
        |    |                +--> StrongARM --> FSM        R4 (K0 trim)
        +-- divider --> VB (bases, 0.86 VREF)           A (PTAT) -+-- R5 -- VSS
                   +--> VT2 --> PWL2 --+                          ^
                   +--> VT1 --> PWL1 --+---- sourced current -----+
```

| block | function |
|---|---|
| bias | self-biased PTAT current loop with a start-up branch, flat current for the DAC, analog_ok, the trim switches' gate rail vg |
| bgcore | Brokaw core, npn_array (4 and 32 units in a common centroid), R3, R4 with K0, R5, divider |
| pwl (twice) | PMOS pair that compares node A with a divider tap and sources current into node A above its knee |
| ota | two-stage Miller amplifier with the calibration switch S2 between its stages |
| ota_input | input pair with the 6-bit M-2M trim DAC and its half-LSB step |
| latch | followers, StrongARM, SR latch and the clock watchdog |
| lsup, lsupg, lsdn | level shifters from VDDD to VDDA (to vg for the static codes) and back |
| faitrim_cal | calibration FSM on the 1.2 V standard cells |

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDDA | supply | 2.7 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | calibration logic and the low side of the level shifters |
| VSS | ground | | the one ground and substrate |
| VREF | output | 1.2 V | reference, for a 5 pF load |
| CLK | input | VDDD | 2 MHz calibration clock, may be idle |
| RST_N | input | VDDD | low holds the loop closed; calibration starts when it is released |
| READY | output | VDDD | high once calibration is done and VREF has settled |
| K0[7:0] | input | VDDD, static | PTAT slope (R4) |
| K1[4:0] | input | VDDD, static | slope added above 15 C (PWL cell 1) |
| K2[4:0] | input | VDDD, static | slope added above 70 C (PWL cell 2) |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 2.7 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 125 | C |
| load on VREF | | 5 | | pF |
| CLK frequency | | 2 | | MHz |

The calibration is shown at 2 MHz only. A latch clock comes every four cycles, and the watchdog
trips after 2.69 us without one at fast_hot with a 2.7 V supply (latch bench, schematic, run
build/latch_fh27). A clock slower than about 1.5 MHz can therefore trip the watchdog in every bit,
and READY then never rises.

The corners of every table below are tt (typical devices, 3.3 V, 27 C), slow_cold (ss, 2.7 V,
-40 C, worst-case resistors, capacitors and npn) and fast_hot (ff, 3.6 V, 125 C, best-case
passives and npn), with VDDD at 1.2 V.

## Power-up and calibration

The FSM is held in reset while RST_N is low, while the bias is not running or VDDA is below about
2.35 V, and while VDDD is below about 0.99 V (rising thresholds 2.315 to 2.395 V and 0.988 to
0.993 V over the three corners, schematic, `signoff sim signoff/faitrim.toml bias --corner
CORNER`). In reset the loop is closed with the DAC at mid code,
so VREF comes up uncalibrated. Once the reset is released and CLK runs, the sequence below runs
at 2 MHz.

| step | clock cycles | time at 2 MHz | what happens |
|---|---|---|---|
| reset release | 2 | 1 us | RST_N and analog_ok are synchronised to CLK |
| wait | 15 | 7.5 us | loop closed on mid code while VREF settles from the power-up hold |
| search | 24 | 12 us | S2 opens, the inputs are shorted, six bits MSB first, four cycles a bit |
| settle | 12 | 6 us | loop closed on the final code |
| ready | | | READY rises and stays high until the next reset |

Each bit equalises node y to the first stage's mirror node for half a cycle, lets the first
stage integrate its output current on y with the trial code and a half-LSB step for two and a
half cycles, and clocks the StrongARM in the last cycle. The half step makes the search round to
the nearest code. A clock that stops during the search trips the watchdog on the VDDA side,
which closes the loop, and the search starts again when the clock returns. The watchdog trips
after 2.69 to 4.65 us without a latch clock across the crossings of the ranges, against 2 us
between latch clocks (latch bench, schematic, runs in doc/design_review.rst). If VDDD is lost while VDDA stays up, the gated
up-shifters close the loop on mid code.

From the start of a 1 us VDDA ramp, READY rises after 28.71 us at tt (29.71 us at slow_cold,
28.71 us at fast_hot), and VREF is then within 0.1 % of its final value (figure below, run
CI14, drawn). The whole circuit runs in ngspice with the FSM in the loop through d_cosim.

![Power-up with calibration](power_up.png)

## Trim

K0, K1 and K2 are set once for a part from three temperatures, -40, 45 and 125 C, one in each
segment. The trim search reads VREF at the start codes and one step of each code, fits the
model's terms (VBE's curvature, the PTAT step of K0 and each PWL cell's added current against
temperature, all from block simulations at the same corner) to the readings, and chooses the
codes with the smallest predicted box spread. Where several codes give the same spread, it takes
the middle of them. `make trim` runs it at tt and then sweeps the trimmed reference.

The readings are taken at the VDDA at which the part will run. The coefficients below, and those
of the electrical characteristics, hold for a part used at the VDDA at which it was trimmed. Used
at another VDDA within 2.7 to 3.6 V, a part has a larger coefficient, because the sensitivity of
VREF to VDDA changes with temperature.

| corner | K0 | K1 | K2 | VREF untrimmed at 27 C | box spread, swept | box spread, predicted |
|---|---|---|---|---|---|---|
| tt | 128 | 19 | 14 | 1.1996 V | 0.160 mV | 0.182 mV |
| slow_cold | 114 | 16 | 2 | 1.2062 V | 0.175 mV | 0.150 mV |
| fast_hot | 137 | 19 | 11 | 1.1956 V | 0.143 mV | 0.198 mV |

The trim readings and the sweep are DC operating points swept in temperature, and the predicted
spread is the fit's; the swept one comes from the sweep of the trimmed reference from -40 to
125 C in 5 K steps (run CI14, drawn). Over 10 mismatch samples at tt the untrimmed VREF spreads
from 1.1707 to 1.2130 V, K0 lands between 101 and 193 of 0 to 255, K1 between 15 and 27 and K2
between 1 and 14 of 0 to 31, and the predicted spread is 0.12 to 0.33 mV where the sweeps give
0.19 to 0.37 mV (run CI14, drawn). No code sits at an end of its range. K2 sits in the lower half
of its range, because the dice need cell 2's gentlest slopes and its slope at code 0 is within
0.3 uV/K of the lower limit of 10 uV/K at slow_cold.

Each PWL cell's degeneration is a fixed part and five binary-weighted segments, set per cell so
that the code range sits on what the dice need: a 75 kOhm fixed part and a 9.68 kOhm LSB for
cell 1, 122.3 kOhm and 12.24 kOhm for cell 2. A cell's knee moves with the mismatch of its
rectifier mirror, whose devices are sized for a knee sigma of 5.0 mV, about 5 K of knee
temperature (64 instances at tt, code 16 and 45 C, schematic, run build/knee).

## Electrical characteristics

Every offset figure is after calibration, and every temperature coefficient is after the
three-temperature trim. "Drawn" figures come from runs in which npn_array and ota_input are
simulated from their extracted layouts and every other block from its schematic with estimated
wire loads, "schematic" from a bench that holds no drawn cell (the level shifters), "model" from the Python
model, "RTL" from Icarus and "routed" from the routed calibration logic at the flow's slow and
fast corners. Rows with samples use fixed-seed mismatch samples and give the worst one. Rows with
one figure are run at tt alone. The figures come from run CI11 (Runs, below), the whole sign-off
run of this circuit on a clean clone.

| parameter | conditions | limit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|---|
| VREF, trimmed and calibrated | tt | 1.188 to 1.212 V | 1.1994 V | | | drawn |
| VREF, trimmed and calibrated | each corner | 1.176 to 1.224 V | 1.1994 V | 1.1986 V | 1.2002 V | drawn |
| temperature coefficient after trim | box method, -40 to 125 C, used at the VDDA of its trim | at most 15 ppm/C (stretch 8) | 0.81 | 0.88 | 0.72 | drawn |
| temperature coefficient after trim | 10 mismatch samples | at most 15 ppm/C | 0.95 to 1.85 | | | drawn |
| trim codes at an end of their range | 10 mismatch samples | none | 0 | | | drawn |
| npn collector-emitter voltage | trimmed, -40 to 125 C | at most 0.6 V | 0.455 V | 0.446 V | 0.465 V | drawn |
| supply current after calibration | VDDA | at most 100 uA at tt | 47.0 uA | 35.1 uA | 66.1 uA | drawn |
| time to READY and VREF within 0.1 % | from a 1 us VDDA ramp | at most 40 us | 28.71 us | 29.71 us | 28.71 us | drawn |
| PSRR | 1 kHz, 5 pF | at least 50 dB | 59.7 dB | 58.0 dB | 61.2 dB | drawn |
| PSRR | 1 kHz, 5 pF, VDDA 2.7 V and 125 C | at least 50 dB | 59.1 dB | 57.3 dB | 61.0 dB | drawn |
| phase margin of the loop | 5 pF | at least 55 deg | 82.2 deg | 87.3 deg | 74.7 deg | drawn |
| phase margin of the loop | 5 pF, K0 = 0 / K0 = 255 | at least 55 deg | 83.9 / 84.9 deg | 89.5 / 89.0 deg | 75.4 / 78.8 deg | drawn |
| output noise, 0.1 to 10 Hz | .noise estimate | at most 10 uVrms | 7.42 | 6.56 | 8.80 | drawn |
| VREF after power-up, clock idle | 1 us and 100 us ramps from 0 V | 1.14 to 1.26 V | 1.1996 V | 1.2046 V | 1.1940 V | drawn |
| highest VREF during power-up | 1 us and 100 us ramps | at most 1.26 V | 1.2051 V | 1.2097 V | 1.1991 V | drawn |
| highest npn Vce during power-up | 1 us and 100 us ramps | at most 1.4 V | 1.304 V | 1.303 V | 1.151 V | drawn |
| amplifier offset before calibration | DAC at mid code, sigma of 20 samples | at most 3 mV | 1.39 mV | | | drawn |
| offset correction, mid code to code 0 | input-referred | at least 10 mV | 11.10 mV | 11.58 mV | 10.93 mV | drawn |
| offset correction, mid code to code 63 | input-referred | at least 10 mV | 10.80 mV | 11.28 mV | 10.62 mV | drawn |
| offset after calibration | worst of 20 samples a corner | at most 0.4 mV | 0.246 mV | 0.280 mV | 0.252 mV | drawn |
| offset after calibration | 9.5 mV injected near each end of the DAC | at most 0.4 mV | 0.039 mV | 0.169 mV | 0.094 mV | drawn |
| offset after calibration | clock stopped for 8 us in the last bit | at most 0.4 mV | 0.115 mV | | | drawn |
| offset after calibration | VDDA ramping to 3.6 V in 100 us, 5 mV injected | at most 0.4 mV | 0.030 mV | | | drawn |
| comparator decision error | 20 samples, code 32 after a bit at code 0 or 63 | at most 0.3 LSB | 0.234 LSB | | | drawn |
| trim DAC DNL | 20 samples | at most 0.5 LSB | 0.388 LSB | | | drawn |
| trim DAC non-monotonic steps | 20 samples | none | 0 | | | drawn |
| PWL cell 1 slope at VREF above its knee | K1 = 0 / K1 = 31 | 10 to 17 / 33 to 48 uV/K | 13.30 / 45.15 | 13.21 / 44.47 | 13.36 / 45.51 | drawn |
| PWL cell 2 slope at VREF above its knee | K2 = 0 / K2 = 31 | 10 to 17 / 33 to 48 uV/K | 10.40 / 34.10 | 10.29 / 33.82 | 10.52 / 34.26 | drawn |
| READY while VDDD rises after VDDA | RST_N tied to VDDD | at most 0.1 V | 0.85 uV | | | drawn |
| loop after VDDD is lost mid-search | 2 us after analog_ok falls | closed, DAC at code 32 | closed, 32 (run build/vl10) | | | drawn |
| gated up-shifter output | analog_ok low, input high | at most 0.1 V | 1.6 nV | 6 pV | 1.4 uV | schematic |
| model against transistors | VREF from -40 to 125 C at the trimmed codes | at most 0.5 mV | 0.100 mV | | | model |
| calibration logic testbench | Icarus, 324 calibrations | no failure | 0 | | | RTL |
| unknown outputs after reset | Icarus | none | 0 | | | RTL |
| routing violations | stock OpenROAD flow | none | 0 | | | routed |
| setup slack, 5 % derate | 400 ns clock | at least 0 ns | | 118.9 ns | 119.4 ns | routed |
| hold slack, 5 % derate | | at least 0 ns | | 0.384 ns | 0.132 ns | routed |
| farthest N+ area from a substrate tie (LU.b) | drawn core | at most 20 um | 11.24 um | | | drawn |
| wide-line spacing violations | drawn core | none | 0 | | | drawn |

Every row meets its limit. The figures come from run CI14, except the loop after VDDD is lost,
whose review deck stopped with a timestep too small in that run and ran through with a 10 ns
step limit in run build/vl10. The comparator's decision error is at most 0.234 LSB over the 20
samples at tt (run CI14).

![Trimmed VREF against temperature](vref_temperature.png)

![PSRR against frequency](psrr.png)

![Loop gain and phase](loop_gain.png)

![Output noise density](noise_density.png)

## Model

faitrim/model.py writes VREF of the Brokaw loop from its equations: VBE of Q1 with its
T ln T curvature, delta VBE over R3, both emitter currents in R4 (set by K0) and R5, the two PWL
cells' currents into R5 above their knees, the base currents and the divider. An amplifier offset
reaches VREF through a factor of -0.769 (-0.750 from the core's equations alone), and its drift
after calibration follows the first stage's load. The output noise sums the blocks' densities
through their gains to VREF. Every parameter comes from block simulations that the model bench
runs at the same corner, and none is typed in.

At tt the model is within 0.100 mV of the transistor sweep at the trimmed codes from -40 to
125 C (largest at -5 C, mean 0.063 mV), against a limit of 0.5 mV. Its 0.1 to 10 Hz noise is
7.14 uVrms, 6.91 uVrms of it from the amplifier, where .noise of the whole circuit gives
7.42 uVrms. Its curve at the trimmed codes spreads 0.220 mV, the fit that chose the codes
predicted 0.182 mV, and the transistors give 0.160 mV. The residual offset right after a
calibration is at most 0.180 mV over a raw offset of plus or minus 10 mV, and 0.4 mV of offset
would move VREF by 0.31 mV. All from run CI14 at tt.

The resistor block drives the K0 string with the core's string current, as the loop does, and the
model adds the steps of its bits. Held between two fixed voltages instead, the string's switches
saw their node voltages move with every segment, and the sum missed R4 at code 127 by 0.4 of a
code (doc/failures.md).

`make dice` runs 1,000 dice of the model. Each die draws an amplifier offset (sigma 1.392 mV, as
the offset row measured), bit errors of the trim DAC (scaled to the median worst DNL of the 20
DNL samples) and a delta VBE error (sigma 1.500 mV, from the npn array's own run). Each is
trimmed from the three temperatures with a power-up calibration at each, then calibrated at
power-up at -40, 27 or 125 C and swept from -40 to 125 C. Resistor ratios and the PWL cells'
knees and slopes are not drawn.

| calibrated at | TC after trim, worst | TC yield (15 ppm/C) | offset after calibration, worst | yield (0.4 mV) | offset over the sweep after it, worst | yield (0.4 mV) |
|---|---|---|---|---|---|---|
| -40 C | 3.60 ppm/C | 100 % | 0.210 mV | 100 % | 0.777 mV | 91.1 % |
| 27 C | 3.49 ppm/C | 100 % | 0.214 mV | 100 % | 0.483 mV | 99.5 % |
| 125 C | 3.38 ppm/C | 100 % | 0.221 mV | 100 % | 0.629 mV | 94.0 % |

Right after calibration every die is within 0.22 mV. The model lets the offset drift as a
threshold step of the first stage's load does in the loop, so as a die's temperature moves away
from where it was calibrated its offset grows, and a part that powers up cold and runs hot can
carry up to about 0.78 mV (model, 1,000 dice, seed 20261226, from the model parameters and
sigmas of run CI14 and its npn array sign-off).

![Offset after calibration over the dice](dice_offset.png)

## Drawn core

The npn array is a 6 x 6 common centroid of 36 npn13G2 units (4 for Q1, 32 for Q2) inside a ring
of dummies. The amplifier's input pair and its trim DAC are drawn as one cell. Both are built by
Magic Tcl scripts from the kit's cells, pass the kit's DRC deck and match their schematics in
netgen, and their extracted netlists are the ones the drawn figures above simulate.

![npn array](npn_array.png)

![Input pair and trim DAC](ota_input.png)

## Runs

| run | what it is |
|---|---|
| CI14 | `.ci/run` on a clean clone of commit 3763d2f: pytest, then `signoff run` on every configuration, ending SIGNOFF FAIL for faitrim (42 of 44 spec items passed, vddd_loss_loop and vddd_loss_code gave no figure, four planted faults caught) and SIGNOFF PASS for npn_array and ota_input, in 79.7 minutes on 8 cores. Its report, table, values and log are kept in build/run_ci14 |
| build/vl10 | `signoff sim signoff/faitrim.toml review_vddd_loss --corner tt` with the deck's 10 ns step limit |
| build/knee | 64 instances of the PWL cell, 16 to a deck over four seeds, at tt and code 16, swept at -40, 45 and 125 C, for each rectifier size |
| build/tc10_r5_runs, build/tc3_r5_runs | `signoff sim signoff/faitrim.toml tc --corner tt --samples 10` and `--corner slow_cold,fast_hot --samples 0` on commit 3763d2f |
| build/w_ppl | `signoff sim signoff/faitrim.toml psrr loop pwl`: each row at its corners and settings, PSRR at 2.7 V and 125 C and the loop at K0 = 0 and 255 too |
| build/w_tc_tt, build/w_tc_sf | `signoff sim signoff/faitrim.toml tc --corner tt` (with its 10 samples) and `--corner slow_cold,fast_hot --samples 0` |
| build/fresh | `signoff sim signoff/faitrim.toml settle startup noise offset dac shifters model dnl` and the four review benches that have rows. Its startup run at slow_cold with a 1 us ramp stopped in the npn model (the bench has retried such a stop since, build/su_sc), and its settle runs passed their 30-minute time-out beside the other runs (build/settle2) |
| build/dec_now | `signoff sim signoff/faitrim.toml decision`, its 20 samples at tt |
| build/su_sc, build/settle2 | the startup bench at slow_cold and the settle bench at the three corners, again |
| CI10 | `.ci/run` on a clean clone of commit fc9e310, stopped after 34 minutes; its cal runs of tt samples 1 to 17 and 20 and slow_cold samples 2 and 3 are kept in build/run_ci10_partial |
| build/cal_sf, build/rel4_sc, build/cmd_cal, build/cal_fh_ends, build/cal_tt_18, build/cal_tt_19 | `signoff sim signoff/faitrim.toml cal` at fast_hot and slow_cold, stopped with fast_hot samples 1 to 18 finished; the cal deck at slow_cold for samples 1 to 3 and both injections (build/rel4_sc, with build/rel3_sc); the cal bench with 9.5 mV injected at tt and at fast_hot; and tt samples 18 and 19, run as the command with their seeds |

CI14, build/vl10, build/knee and the r5 tc runs ran on the PWL cells and model of the last
commit, and the runs below them on those before (doc/failures.md). The cal runs of run CI10 took a
relative tolerance of 1e-3 first, which gave the same codes and offsets within 2 nV where both ran,
and those before run CI11 integrated with gear alone (doc/failures.md).

build/ is not committed.
