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

doc/datasheet.md gives the pins, the power-up and calibration sequence, the trim, the model and
its dice, and the plots. The table below is the datasheet's. Its figures come from run CI14,
`.ci/run` on a clean clone of commit 3763d2f (pytest, then `signoff run` on every
configuration), at the corners of the specification: tt (3.3 V, 27 C), slow_cold (ss, 2.7 V,
-40 C, worst-case passives and npn) and fast_hot (ff, 3.6 V, 125 C, best-case passives and npn).
"Drawn" means npn_array and ota_input simulated from their extracted layouts and every other cell
from its schematic. In that run 42 of faitrim's 44 spec items met their limits and the four
planted faults were caught, but its verdict was SIGNOFF FAIL: the review deck vddd_loss stopped
with a timestep too small at 12.4 us, so rows vddd_loss_loop and vddd_loss_code gave no figure.
Commit 5115f09 gives that deck a 10 ns step limit, and the deck then runs through with the loop
closed on code 32 (review run build/vl10, `signoff sim signoff/faitrim.toml review_vddd_loss
--corner tt`); those two figures below come from it. No whole CI run has finished on that commit or a later one.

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

Over the 10 mismatch samples at tt every trim code stays inside its range, K1 between 15 and 27
and K2 between 1 and 14. The PWL cells' rectifier mirrors are sized for a knee sigma of 5 mV, and
each cell's degeneration has its own fixed part and step so that its code range sits on what the
dice need (doc/failures.md). The comparator's decision error meets its limit, at most 0.234 LSB
over the 20 samples at tt. The offset after calibration, which that error feeds, holds in each of
the 60 mismatch samples, at most 0.280 mV (slow_cold sample 2; doc/design_review.rst, C1, and
doc/failures.md).

### Supply rejection

The trim switches' gates swing between VSS and a gate rail vg of about 2.1 V, which the bias block
regulates from a copy of its flat current on an rppd, so their on-resistance, and with it R4 and the
PWL degeneration, does not follow VDDA. The shifters of the static codes run from vg, and the wells
of the switches' PMOS halves sit on it. The PWL segments sit at 1.0 to 1.5 V, where the switches
conduct through their PMOS halves, so the three low bits' switches are widened with 1/r to keep
them at 4 to 6 % of their segments. The PTAT pair of the bias and the PWL cells' output mirrors
are cascoded, because their drains saw the whole supply change. The K0 string has its MSB at the
emitter node and its widest switches at node A behind gate resistors, so that their capacitance
does not lift the core's gain at a few MHz. What remains of the 1 kHz PSRR is set by the Miller
capacitor: x follows VDDA, so a supply ripple drives current through it, which stage 1 supplies
from an input error.

Row psrr_low_supply_hot holds the 1 kHz PSRR at 2.7 V and 125 C with each corner's devices and
passives, where the switches have the least gate drive, and phase_margin_code_ends runs the loop
bench with K0 at 0 and 255.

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
need and calls `make test`. On this machine's 8 cores run CI14 took 79.7 minutes, over the
60-minute target: 71 minutes of faitrim's spec runs and 7.7 minutes of its planted faults. Run
CI11 had taken 58.5 minutes on the circuits before the PWL and model changes, with 52 minutes of
spec runs. Read from the run folders' file times, a tc run took 6.8 minutes on average in CI14,
the model bench 14.4 minutes and a decision sample 2.4 minutes. The cause of the longer run has
not been isolated. About half of the runs' summed time in CI14 is the 66 whole-circuit calibration
runs, 3.8 minutes each beside the others.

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
