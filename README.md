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
(run "CI" below; its report, table and run logs are copied to build/run_ci3), with npn_array and
ota_input simulated from their extracted layouts and every other cell from its schematic, at the
corners of the specification: tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, worst-case passives
and npn) and fast_hot (ff, 3.6 V, 125 C, best-case passives and npn). Rows with samples use 20
fixed-seed mismatch samples at each corner unless the row says otherwise. The run ended SIGNOFF
OPEN: every row that failed is in signoff/pending.

| row | limit | tt | slow_cold | fast_hot | run | status |
|---|---|---|---|---|---|---|
| tc (box method, -40 to 125 C, after trim) | at most 15 ppm/C | 0.92 | 1.69 | 1.14 | CI | met |
| tc_stretch | at most 8 ppm/C | 0.92 | 1.69 | 1.14 | CI | met |
| tc_mismatch (10 samples at tt), trim_codes_inside | at most 15 ppm/C, no code at an end | 0.99 to 3.82, 0 | | | CI | met |
| vref_typical, vref (trimmed, calibrated) | 1.188 to 1.212 V, 1.176 to 1.224 V | 1.2000 | 1.1978 | 1.2004 | CI | met |
| settle (ramp start to VREF within 0.1 %) | at most 40 us | 25.71 | 26.71 | 26.21 | CI | met |
| supply_current (after calibration; the row is at tt) | at most 100 uA | 44.4 | 32.7 | 62.4 | CI | met |
| psrr at 1 kHz | at least 50 dB | 53.2 | 52.0 | 53.4 | CI | met |
| phase_margin, 5 pF | at least 55 deg | 64.9 | 70.7 | 61.1 | CI | met |
| noise, 0.1 to 10 Hz (.noise estimate) | at most 10 uVrms | 7.44 | 6.56 | 8.80 | CI | met |
| npn_vce (trimmed, in operation) | at most 0.6 V | 0.456 | 0.437 | 0.473 | CI | met |
| pair_offset_sigma (20 samples at tt) | at most 3 mV | 1.39 | | | CI | met |
| trim_span_low, trim_span_high | at least 10 mV | 11.10, 10.80 | 11.58, 11.28 | 10.93, 10.62 | CI | met |
| cal_ends (9.5 mV injected at each end) | at most 0.4 mV | 0.050 | 0.165 | 0.093 | CI | met |
| decision_error (20 samples at tt) | at most 0.3 LSB | 0.641 | | | CI | open |
| dac_dnl, dac_monotonic (20 samples at tt) | at most 0.5 LSB, none | 0.388, 0 | | | CI | met |
| offset_cal (worst of 20 samples) | at most 0.4 mV | 0.522 | 0.982 | 0.529 | CI | open |
| startup (1 us, 100 us ramps, clock idle) | 1.14 to 1.26 V | 1.1997 | 1.2051 | 1.1936 | CI | met |
| startup_overshoot (peak of VREF) | at most 1.26 V | 1.2117 | 1.2153 | 1.2066 | CI | met |
| startup_vce (largest npn Vce during power-up) | at most 1.4 V | 1.285 | 1.284 | 1.140 | CI | met |
| shifter_gate (gated shifter with analog_ok low) | at most 0.1 V | 1.6 nV | 6 pV | 1.4 uV | CI | met |
| vddd_loss_loop, vddd_loss_code | loop closed, code 32 | 1, 32 | | | CI | met |
| vddd_after_vdda (READY while VDDD rises) | at most 0.1 V | 0.85 uV | | | CI | met |
| clock_pause (8 us pause in the last bit) | at most 0.4 mV | 0.115 | | | CI | met |
| ramp_calibration (100 us ramp to 3.6 V, 5 mV injected) | at most 0.4 mV | 0.042 | | | CI | met |
| rules: LU.b, wide-metal spacing (drawn GDS) | at most 20 um, none | 11.25 um, 0 | | | CI | met |

The offset after calibration and the comparator's decision error miss their limits for one cause:
in a few samples the comparator's own offset, 10 to 13 mV at the StrongARM gates, is close to the
16 mV that one trim LSB puts there at the last bit, and at slow_cold three samples take their
first bit wrong (doc/design_review.rst, C1, and doc/failures.md). The rows of the Python model and
of the logic's bench and flow are open, because those parts are not built yet; they stand in
signoff/pending with the rest of what is not met.

The trimmed curves and the power-up with calibration are in doc/vref_temperature.png and
doc/power_up.png, drawn by `make plots` from run CI.

### Calibration comparator and trim DAC

Each bit of the search starts with y shorted to the mirror node m of stage 1 while eq is high.
Stage 1 then integrates its output current on y for about 0.75 us, and the comparator reads y
against m. Two matched NMOS followers (8u/2u) drive the StrongARM through sample switches that
open when lclk rises, and the StrongARM is clocked from the delayed lclk, so its kick lands on the
held gates (40 fF each) and never reaches y. y is shorted to m again just after the latch clock,
so it starts the next bit near m whatever the last code did. While eq is high both followers sink
another 200 nA, so they are back at y's level when a bit starts.

The trim DAC is an M-2M ladder of 2u/20u NMOS units, two in each series element and four in each
leg, fed with 0.3 uA. Each leg goes to y or to m, and each y switch is a transmission gate, so that
a leg keeps its current when y swings low at 2.7 V.

| row | limit | tt | slow_cold | fast_hot | runs (build/runs/) |
|---|---|---|---|---|---|
| decision_error (20 samples) | at most 0.3 LSB | 0.266 | 0.234 | 0.297 | dec_*_v6 |
| dac_dnl (20 samples) | at most 0.5 LSB | 0.328 | 0.335 | 0.236 | dnl_*_2u20u |
| dac_monotonic (20 samples) | 0 | 0 | 0 | 0 | dnl_*_2u20u |

Every figure in this table is from the schematic, made by `signoff sim signoff/faitrim.toml BENCH
--corner CORNER --samples 20 --schematic` before the 8 pF on x and the bias's start-up change,
which draw other mismatch samples, and is the worst of the samples run. The decision bench then
stepped the threshold of the + input device; it now steps the y-side load, which the drawn input
stage keeps, and on the drawn core gives 0.641 LSB at tt (results table, run CI). The offset
after calibration with this comparator is in the results table above.

## Drawn core

The npn array and the amplifier's input stage are drawn by Magic Tcl scripts in layout/.
`make layout` writes their GDS to build/layout/, and `make snapshots` draws doc/npn_array.png and
doc/ota_input.png from it. Each cell has its own configuration of kind analog, in which signoff
runs the kit's DRC deck, matches the layout against the schematic with Magic and netgen, and
simulates one row on the extracted netlist.

npn_array places 64 of the kit's npn13G2 cells in an 8 x 8 grid: Q1's four units in the centre,
the 32 Q2 units around them and 28 dummies on the edge. Neighbouring units overlap their substrate
rings, every ring line between units is contacted and strapped to vss on Metal1, and a ptap ring
runs around the array. Collector, emitter and base run along each row on Metal3 and are joined by
Metal4 columns that end at the ports on the top edge.

ota_input holds the input pair as ten 10u/2u fingers in the order D A B B A A B B A D (A for xinp,
B for xinn, D a dummy), the 44 ladder units of 2u/20u in one column with a dummy at each end, and
the 14 mirror units below them with their own end dummies. Beside the column, the PMOS switches
and the ladder's gate device share one NWell. The NMOS halves of the seven y switches stand in a
column of their own below the NWell, inside a tie ring that is joined to the column's ring on
Metal1. Each true bit (d_0 to d_5, and halfb) drives an NMOS gate and the gate of its m switch, so
we run it on a Metal3 line from one to the other and put its port at the line's foot. The device
sizes and counts are variables at the top of layout/ota_input.tcl, so the cell can be redrawn
when the ladder changes.

| cell | DRC markers | LVS | area | wiring | row on the extracted netlist | figure (20 mismatch samples at tt) |
|---|---|---|---|---|---|---|
| npn_array | 0 | 64 devices, 6 ports | 2,629 um2 | 106 fF | npn_dvbe_sigma, at most 2 mV | 1.50 mV |
| ota_input | 0 | 72 devices (parallel fingers as one), 22 ports | 11,768 um2 | 823 fF | input_offset_sigma, at most 3 mV | 1.22 mV |

These come from `signoff run signoff/npn_array.toml -j 2 --out build/run_npn_array_drawn` and
`signoff run signoff/ota_input.toml -j 2 --out build/run_ota_input_drawn` on the drawn layout
(area and wiring are Magic's, the wiring being the capacitance of the extracted nets). Most of
ota_input's wiring is the ladder's gate line vg (308 fF), which runs past all 44 units.

The kit's two latch-up and wide-metal rules are measured again by our own script, faitrim/rules.py,
which reads both GDS files with KLayout's Python module (the `rules` bench). A substrate tie counts
only where its pSD diffusion holds a contact under Metal1, and the distance is Euclidean, so the
script is stricter than the kit's LU.b check, which takes any pSD diffusion. The farthest N+ area
lies 11.25 um from a tie (in ota_input, at the centre of the mirror column, whose ring is as wide
as the 20 um ladder units need) against the 20 um limit, and no wide line is too close to its
neighbour (`signoff sim signoff/faitrim.toml rules -j 2 --out build/run_rules_drawn`, drawn layout). The
planted layout fault tests/faults/npn_array_no_tie_lines.patch leaves out the tie lines between
the npn units. The kit's LU.b check does not flag it, because the units' own rings are pSD
diffusion without contacts, while the script reads 22.15 um and fails the row. The same slip also
leaves the dummies' straps open, which LVS and the kit's Metal1 area rule report.

Every bench that reaches npn_array or ota_input simulates it from its extraction. Our
configuration lists the leaf cells, and the decks include the hierarchy above them (bgcore, ota
and faitrim_analog, benches/inc/analog.inc), so signoff hands over the extracted netlists of the
two drawn cells and the schematics of the rest. The npn array is simulated from Magic's
extraction with self-heating turned off in every unit, as the schematic has it; `make layout`
writes that netlist (faitrim/selft.py), because ngspice finds no DC solution of the core with the
kit's self-heating on (doc/failures.md).

## Use

The project needs ngspice 45 with its d_cosim library, Icarus Verilog, Magic 8.3 for the drawn
cells, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages in requirements.txt, and the sign-off command `signoff`,
which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

    make          # trim search and the whole reference at the typical corner
    make test     # pytest, then signoff run on every configuration in signoff/

`make` prints the trim codes, the trimmed temperature coefficient and VREF, and the READY time of
the whole circuit with the calibration logic in the loop. `make review` runs the start-up and
clock cases of the design review at tt (doc/design_review.rst). `.ci/run` installs what the tests
need and calls `make test`. A whole sign-off run takes about 30 minutes on 8 cores.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written ngspice subcircuits |
| rtl/ | the calibration FSM (SystemVerilog) |
| benches/ | ngspice testbenches, with the d_cosim wrapper of the FSM in benches/inc/ and the review runs in benches/review/ |
| faitrim/ | trim search, measurements, plots and the layout rule script (Python) |
| layout/ | Magic Tcl scripts of the drawn cells, and the script that draws their pictures |
| tests/ | pytest, with tests/cases/ for our own inputs and tests/faults/ for the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and plots |
