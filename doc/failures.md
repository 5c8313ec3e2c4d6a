# Design failures

Each failure met while designing faitrim, with its cause and fix. All figures are from schematic
simulations at the corner named.

## Reference loop

**The DC operating point of the whole analog cell does not converge.** At tt, `op` ran through
gmin stepping, source stepping and ngspice's transient fallback for almost 7 minutes of CPU and
then gave up on the npn array, and nodesets taken from a settled transient did not help. The cell
starts cleanly from a 1 us supply ramp (VREF 1.1952 V after 20 us). The trim search and the
temperature sweep therefore read every point from a 20 us power-up transient at its temperature,
until the cell of today converged (DC sweeps in place of power-up transients, below).

**HBT self-heating stalls a cold ramp.** At -40 C the power-up transient stopped at 2.4 us with a
timestep of 1e-19 s in xq2_1 of the npn array. With the model's self-heating off the ramp runs,
and one point of 34 still stalled at -30 C. The npn units dissipate about 2 uW each, so their
self-heating is far below a millikelvin. The array sets `selft=0` with that reason beside it, and
the tc bench runs a stalled point once more with a 3 us ramp.

**Q1 as one npn13G2 unit could not be trimmed.** The kit draws the area of every npn13G2
instance on its own (about 10 % sigma) whatever its Nx, so Q1 as one instance against eight of Q2
carried about 10.6 % of ratio error, 2.8 mV of delta VBE at 27 C and 20 to 30 mV at VREF, while
the 6-bit K0 reached about 17 mV either way. Over seven mismatch samples at tt the trimmed tc went
from 2.0 to 88 ppm/C, three samples over the limit, and five ended with K0 at an end of its range. Q1 and Q2 are now 4 and 32 instances
in a common centroid, and K0 has 8 bits at the same step. Over 10 samples at tt the untrimmed VREF
at 27 C spreads from 1.1853 to 1.2156 V (sigma 10.3 mV, about 19 K0 steps), K0 lands between 97
and 157, and the trimmed tc is 1.30 to 3.23 ppm/C with no code at an end of its range (schematic,
`signoff sim signoff/faitrim.toml tc --corner tt --samples 10`, run build/run_tc_mm10).

**The 4:32 npn array moved the core off its trim range.** With Q1 split into four units and
nothing else changed, Q1 ran at a quarter of its former current density, so its VBE fell by about
VT ln 4 (36 mV at 27 C) and fell faster with temperature. The tc bench at tt then left every code
at an end of its range (K0 63, K1 31, K2 31) and gave 78.6 ppm/C (schematic, `signoff sim
signoff/faitrim.toml tc --corner tt`, run build/run_tc_base). R5 and K0's ladder now give a PTAT
gain of about 6.6 at code 128, and the divider was tapped again for 1.2 V and for node A's new
values at 15 C and 70 C.

**K0's switches bent the trimmed curve.** The first 8-bit K0 kept switches of 0.2 times their
segment, which left 2.9 kOhm of MOS channel in R4 at mid code. Its positive TC added a convex bow
of the kind the PWL cells are there to give, so the search at tt chose K1 = 2 and K2 = 0, an end of
its range, for 2.90 ppm/C (schematic, same command, run build/run_tc_tt1). The switches are now
0.05 times their segment (about 0.6 kOhm in all). With R5 set again for them, the tc bench at tt
chooses K0 = 128, K1 = 17 and K2 = 13 and gives 0.92 ppm/C at 1.1998 V (run build/run_tc_tt2);
slow_cold gives 1.69 ppm/C and fast_hot 1.15 ppm/C (run build/run_tc_corners).

**The model's trim shapes left K2 at code 0.** Once the trim search took its terms from the
block model (soft knees, slopes from the PWL cells' own simulations), the tc bench at tt over 10
mismatch samples chose K2 = 0 in sample 2 (trim_codes_inside missed), with 2.07 ppm/C (drawn,
`signoff sim signoff/faitrim.toml tc --corner tt --samples 10`, run build/x_tc10_rms, stopped
after 7 samples). In that sample the third segment stays inside the band that the other two
set for any K2 from 0 to 5, so all six codes predict the same spread, and the tie-break by the
curve's RMS took 0. The search now takes the middle of such a plateau (K2 = 3 there). Over the
same 10 samples the tc is then 1.21 to 2.30 ppm/C with no code at an end of its range (run
build/run_tc_model10, drawn), where the sharp-knee terms had given 0.99 to 3.82 ppm/C (whole
sign-off run copied to build/run_ci5). The predicted
spread is 0.22 to 0.33 mV where the sweeps give 0.24 to 0.46 mV, and 0.166 against 0.127 mV at
tt without mismatch.

## Error amplifier and comparator

**Comparator kickback.** When lclk rose, the StrongARM kicked y (0.1 pF) by about -87 mV while the
4 pF copy of x barely moved, so the latch always decided that the copy was higher. Matched 25 nA
NMOS followers with 40 fF on their outputs now give both comparator inputs the same small node.

**Follower start-up.** Unbiased follower outputs floated to different levels and slewed for more
than 1 us at 25 nA, so the first decision at slow_cold was wrong. The follower drains are cut off
and both outputs pulled to VSS while cal_in is low, so they start equal when it rises.

**Latch memory.** The SR latch loaded the two comparator outputs differently depending on its
stored state, so the comparator tended to repeat its last decision near 0.2 mV. Equal inverters
now sit ahead of a NOR latch.

**Comparator current of 1.5 uA.** Crowbar current in 3.3 V gates driven by 5 ns edges, and a
0.1 pF delay capacitor charged every cycle. Logic with L = 1 um, a MOS-gate delay load and 25 nA
for the ramp and followers gave 0.95 uA at tt.

**Phase margin 57 degrees at fast_hot in the real loop.** The stand-in core used while sizing the
OTA (a flat gain of 1.4) had shown 70 degrees with 19 kOhm and 4.7 pF, but the core adds poles of
its own. 26 kOhm and 5.8 pF give 71 degrees in the loop bench.

**DAC span of 9.8 mV.** span_high was 9.8 mV at tt with a 0.27 uA ladder current. The ladder now
takes 0.3 uA (a 10:3 mirror from iflat), giving 10.78 mV.

**Comparator decision error of 1.016 LSB.** The decision bench puts the comparator's flip point at
code 32 against the amplifier's own closed-loop null, after a first bit at code 0 or 63. Its first
cut gave 1.016 LSB at tt (sample 7), and all 20 samples were over 0.3 LSB (schematic, `signoff sim
signoff/faitrim.toml decision --corner tt --samples 20`). Three things added up. The held copy of x
moved by tens of mV at each equalisation. The eq switch and its dummy switched one inverter apart,
so the dummy took its charge from the copy instead of y. And the followers (2u/1u) and StrongARM
inputs (1u/0.5u) carried an estimated offset of 10 to 20 mV, against 30 to 40 mV that one LSB
integrates at y by the last latch clock. The attempts:

1. The copy of x is gone. y is shorted to the mirror node m of stage 1 while eq is high and again
   from just after the latch clock, and the comparator reads y against m, so the reference side no
   longer drifts. xeq has no dummy. The StrongARM gates are sampled from the followers when lclk
   rises and the StrongARM is clocked from the delayed lclk, so its kick never reaches y. The
   followers became 8u/2u and the StrongARM inputs 8u/1u, and each y switch of the trim DAC a
   transmission gate (the PMOS alone cut off when y swung low at 2.7 V). Worst of 20 samples: 0.266
   LSB at tt, 0.234 LSB at slow_cold and 0.297 LSB at fast_hot, sample 14 every time (runs
   build/runs/dec_tt_start, dec_slow_cold_start and dec_fast_hot_start). That sample draws its
   y-side follower 2.9 mV and its y-side StrongARM input 4.1 mV below their partners, which reads as
   7 mV of comparator offset, about a quarter of an LSB.
2. Followers of 16u/2u and StrongARM inputs of 16u/1u, twice the area, with the eq-time follower
   sinks raised from 200 to 300 nA so that the larger gates are pulled back within eq, and the trim
   DAC's ladder in 2u/20u units (below). tt sample 3 then went from 0.047 to 0.266 LSB (run
   build/runs/dec_tt_v2), although each change alone left it at 0.047 and 0.078 LSB (that sample's
   deck from the same run, netlist edited, run in ngspice directly). In that sample the StrongARM's
   cross-coupled NMOS (0.6u/0.5u, 12.8 mV threshold sigma) differ by 13 mV, and how much of that
   reaches the input depends on the input pair's gain, which the larger inputs had changed. At the
   null, y sits 1.1 mV below m at the latch clock, and one LSB more moves it 59 mV and the held
   gates 44 mV, so 0.27 LSB is about 12 mV at the gates, far more than the inputs and followers
   give.
3. Cross-coupled pairs of 2.4u/1u, NMOS and PMOS (4.5 mV threshold sigma). In edited copies of the
   same decks, tt sample 3 fell to 0.078 LSB and sample 14 to 0.172 LSB. Zeroing the threshold draws
   of the sample switches or of the precharge devices in sample 14 made it 0.203 and 0.234 LSB, so
   neither is what is left. With these the decision bench gave 0.203 LSB at slow_cold (sample 14,
   run build/runs/dec_slow_cold_v3) and 0.266 LSB at fast_hot (sample 14, run
   build/runs/dec_fast_hot_v3), but 0.422 LSB at tt sample 11 (run build/runs/dec_tt_v3, stopped
   after 17 samples), which had given 0.109 LSB in attempt 1. Larger devices moved the worst sample
   around instead of shrinking the error, so the spread comes from something that none of these
   sizes set, and that was not found.
4. The devices of attempt 1 again (8u/2u followers, 8u/1u inputs, 0.6u/0.5u cross-coupled pairs,
   200 nA eq sinks), with the 2u/20u ladder. Worst of 20 samples: 0.266 LSB at tt (sample 11), 0.234 LSB at slow_cold (sample 14) and 0.297 LSB at fast_hot (sample 14), runs build/runs/dec_tt_v6, dec_slow_cold_v6 and dec_fast_hot_v6. The row is met at every corner, close to its limit, and this is the comparator that stays.

**First decision of the search at slow_cold.** With the comparator of attempt 3 the cal bench at
slow_cold (`signoff sim signoff/faitrim.toml cal --corner slow_cold --samples 20 --schematic`, run
build/runs/cal_slow_cold_m2, stopped after 9 samples) left sample 5 on code 32 with 1.38 mV, sample
9 on code 31 with 0.98 mV and sample 6 on code 31 with 0.50 mV. Saving the latch's nodes in a copy
of sample 5's deck showed the cause. y and m jump to about 2.55 V when the search starts, and the
followers charge up to match. At the first latch clock y was 238 mV below m, but both followers were
still slewing down at their 25 nA and stood within 7 mV of each other, so the comparator kept the
MSB. The 300 nA eq sinks did not help, because they are mirrored from the latch's bias, which starts
only when cal_in rises and was still coming up during the first eq. Nor did 1 uA from the same
mirror (same figure). Note that the loop had not settled when this search started: VREF was at 1.127
V and cp - cn at 93 mV, against 1.21 V and about 0 after calibration.

Sinks that are long devices (0.4u/20u) with their gates at VDDA, switched by eq as before, need no
bias, and the copy of sample 5 then ended on code 28 with 0.033 mV. In the cal bench at slow_cold
(run build/runs/cal_slow_cold_v5, stopped after 6 samples) sample 5 gave 0.021 mV, but sample 6
stayed on code 31 with 0.496 mV, and the decision bench at tt gave 0.391 LSB at its first sample
(run build/runs/dec_tt_v5). Why the harder pull during eq moves the flip point was not found. The
change is out again, and the first bit stays open (offset_cal, below).

**Trim DAC DNL of 0.55 LSB.** The DNL bench steps the amplifier's offset through all 64 codes in a
follower loop and takes every step against the average LSB. With the ladder in 1u/10u units it gave
0.551 LSB at tt (sample 2, `signoff sim signoff/faitrim.toml dnl --corner tt --samples 20
--schematic`, run build/runs/dnl_tt_1u10u), against 0.5 LSB in the dac_dnl row. The units are now
2u/20u: the same W/L, so the same currents and inversion level, and four times the area. The worst
DNL went to 0.328 LSB at tt (sample 13) with no sample non-monotonic (run build/runs/dnl_tt_2u20u).
slow_cold gave 0.335 LSB (sample 7) and fast_hot 0.236 LSB (sample 19), also with no sample
non-monotonic (runs build/runs/dnl_slow_cold_2u20u and dnl_fast_hot_2u20u).

**Phase margin lost when the comparator moved to m.** The first cut's comparator held a copy of x
on 4 pF, and that capacitor sat on x whenever cal was low, so the loop had been compensated with
it. Once the comparator read y against m, x lost it, and the whole sign-off run of that revision
gave 16.1, 14.2 and 23.7 degrees of phase margin at tt, slow_cold and fast_hot with the crossover
near 4.8 MHz (`make test` on a clean clone), and the crossings 31.0, 25.4 and 7.7 degrees (runs
build/crossings/fast_hot_2v7 and build/crossings/passives). The same 4 pF put back on x gave 47.0
to 49.5 degrees at the three corners (run build/run_loopcx), because the comparator's follower now
also loads m. With 8 pF the crossover sits near 1.5 MHz, below the mirror node's pole: 64.9, 70.7
and 61.1 degrees at tt, slow_cold and fast_hot, 63.5 degrees at fast_hot with VDDA at 2.7 V, and
61.7 and 66.5 degrees at the two passives crossings (runs build/run_loopcx8a to build/run_loopcx8e,
drawn core). With the 8 pF in place two runs stopped in ngspice with a timestep too small: the
startup bench's 100 us ramp at tt at 84.0 us (node of1 of the bias) and the review run
pause_integrate_last at 0.33 us, during the supply ramp (run build/run_final1). The same decks had
run through before the capacitor. Both point at the bias's start-up pull-up, two 0.5u/100u PMOS in
series: their midpoint su1 was held only through the two long channels, which barely conduct while
VDDA rises, and a debug copy of the clock-pause run that saved every node showed ngspice driving it
to -14 V at 0.25 us, while VDDA was at 0.8 V, before it stopped; a debug copy of the 100 us startup
run took it to -3.8 V at 22.7 us. Any small change of the deck moved or removed the stop, which is
why it came and went with the capacitor, and why a run that passes now does not prove the cause.
One 0.5u/200u PMOS of the same W/L has no midpoint; with it the startup bench runs through both
ramps at all three corners (VREF peak at most 1.2153 V, Vce at most 1.284 V) and
pause_integrate_last gives 0.115 mV (runs build/run_su1 and build/run_su2).

## Supply rejection

**VREF followed VDDA through the trim switches.** The K0 switches carry the core current, and
their gates swung with VDDA through the up-shifters, so R4 followed the supply: VREF moved by
0.8 mV/V and the 1 kHz PSRR was 52 to 53 dB (drawn, run CI6). At 2.7 V and 125 C, where the
switches have the least overdrive and mobility, it fell to 47.6, 47.0 and 48.1 dB with tt, ss and
ff devices and their passives, under the specification's 50 dB (drawn, `signoff sim
signoff/faitrim.toml psrr --corner tt,slow_cold,fast_hot --at vdd=2.7 --at temp=125`). No bench
had run that crossing, since the corners pair 125 C with 3.6 V. With the K shifters and the
switches' wells on a quiet 3.3 V source the same circuit gave -92.5 dB at 10 Hz at tt (schematic
with the drawn cells, run build/exp/runs/e1). The shifters of the static codes now run from a
gate rail vg near 2.1 V that the bias block makes, and the wells of the PMOS halves sit on it
too. With the gates at 2.2 V, VREF moves by 3.7 mV per volt of the rail at tt and K0 = 128; the
PWL cells' switches add about 1 uV/V (run build/exp/runs/e3). Row psrr_low_supply_hot now holds
the crossing at 2.7 V and 125 C: 59.1, 57.3 and 61.0 dB with the same devices (drawn, run
build/w_ppl), where the Miller capacitor sets what remains (below).

**The bias currents followed VDDA.** Every output of the PTAT bias rose by 2.3 to 3.7 % from
2.7 to 3.6 V (tt, slow_cold, fast_hot, run build/exp/runs/bias_*), because the drain of the
eight-unit NMOS of the PTAT pair sat on the cascode line and its DIBL in weak inversion moved its
current. NMOS cascodes on both halves of the pair bring it to 0.03 to 0.06 % (run
build/new_bias).

**The PWL cells' output mirror let VREF follow VDDA when hot.** At fast_hot and 125 C, VREF moved
by 132 uV from 2.7 to 3.6 V with the rail quiet, 112 uV of it from the PWL cells' own supply
(run build/exp/runs/dis_*): both cells conduct there, and their PMOS output mirror and the NMOS
that feeds it saw the whole supply change. Both are cascoded now, which left 5 uV (run
build/exp/runs/pwl_casc).

**The 1 kHz PSRR was set by the Miller capacitor.** x follows VDDA, so a ripple drives jwCc
times the ripple through the 5.8 pF, which stage 1 supplies from an input error. With the rail
quiet the 1 kHz PSRR was 56.9 to 62.0 dB over K0 = 0, 128 and 255 and the three corners, lowest at
K0 = 255 where the core's gain is lowest (run build/exp/runs/b_*). Three attempts:
1. Cascode compensation, the capacitor from VREF into the source of an NMOS common-gate device
   on y. The 1 kHz PSRR rose to 74 to 99 dB, but above gm/Cc of the common-gate device the
   amplifier's gain flattened near the core's gain and, with the core's rise from the K0
   switches, the loop crossed at 5 to 7 MHz with negative margin. With a 5 uA common-gate
   device the output stage's own loop still peaked by 11 dB near 3 MHz (run build/exp/runs/s*).
2. A matched capacitor from VDDA into the source of a common-gate device on y, outside the
   loop. The PSRR was 71 to 100 dB with the loop unchanged, but a 1 us supply ramp pumped
   19 pC into that source, cut the device off and left stage 1 unbalanced by its 0.25 uA,
   8 mV at the input, until the charge had bled away about 55 us later (run build/vgsettle).
3. The matched capacitor from a PMOS diode node to VSS, mirrored into y. A diode node
   recovers from a ramp by itself. With the diode at 0.5 uA and 2u/8u, in strong inversion, it
   still settled with 2.3 us and left VREF 0.1 mV low at 20 us; at 0.25 uA and 8u/8u it is
   within 2 uV there. The 1 kHz PSRR was 77 to 112 dB over the three codes and corners (run
   build/noise3 and build/new4). The sign-off run then showed what no run had tried: a
   calibration while VDDA ramps. S2 is open during the search, so the Miller capacitor's
   current no longer reaches y, while the mirrored copy still did. A 100 us ramp to 3.6 V
   feeds y about 0.2 uA during the search, and review run ramp_clock ended 5.81 mV off
   (row ramp_calibration, at most 0.4 mV; drawn, run CI8).

The branch is taken out. The Miller capacitor sets the 1 kHz PSRR, 58.0 to 61.2 dB at the three
corners and 57.3 to 61.0 dB at 2.7 V and 125 C, above the specification's 50 dB (drawn, `signoff
sim signoff/faitrim.toml psrr loop pwl`, run build/w_ppl).

**The core's gain rose with the K0 switches' capacitance.** Once the 8 pF from x to VDDA was
taken out, the loop crossed at 4.5 to 4.8 MHz with 18 to 30 degrees of margin at K0 = 0 and 128
(run build/exp/runs/c3_orig). The widest switches sat at the emitter node, where their 3 pF of
gate and junction lifted the core's gain by 10 dB between 0.3 and 3 MHz. The K0 string now has
its MSB at the emitter and its LSB at node A, its switches in fingers of about 8 um, and gate
resistors on the four widest, so that their gates follow the channel above about 0.2 MHz. The
loop then crosses at 0.77 to 1.56 MHz with 77 to 92 degrees at K0 = 0, 128 and 255 (run
build/new6).

**Gate resistors that settled slowly.** 1 MOhm on each of the four widest K0 gates left the
LSB's gate 2 mV above its shifter 20 us after a 3 us supply ramp, because that gate has about
2.5 pF, and VREF then moved by 40 uV after the tc bench's reading window (run build/vgsettle).
The resistors are now scaled to their gates, 0.3 MOhm on the LSB switch.

**A gate rail that settled slowly, or followed VREF.** vg as a copy of iflat into 1.1 MOhm took
about 60 us to settle on the switch gates after a power-up.
A flipped voltage follower cannot work here, since its sensing device's drain must sit one VSG
below VDDA, far above vg; vg then stayed at VDDA less 0.6 V. A common-gate sense of the divider
tap gave vg from 1.7 to 2.1 V and 2.5 to 4.7 mV of change over the supply range. Regulated
against VREF itself, vg closed a second loop through the switches and the amplifier: the loop
bench then read 44.7 dB of loop gain instead of 82 dB, and a resonance near 20 kHz (runs
build/new_bias2, build/new3). The rail is now regulated by a pair against a copy of iflat on an
rppd, 2.04 to 2.08 V at the three corners and 1.9 to 2.2 V from -40 to 125 C, and its tap side
sinks from vg so that the bias loop's start-up overshoot does not leave it high (run
build/new5).

**K1 and K2 near code 1 with the switches on the gate rail.** With the K0 switches as they were
for a VDDA gate, on vg their on-resistance rose to about 0.08 r at 45 C (R4 at code 0 from 607 to
1028 Ohm, block bench at tt). Its bow did most of the PWL cells' work, and the trim chose K1 = 3
and K2 = 1 at tt and K1 = K2 = 1 at slow_cold (drawn, `signoff sim signoff/faitrim.toml tc
settle --corner tt,slow_cold,fast_hot --samples 0`, run build/c1). The switches are now 1.75 times
wider, about 0.05 r again.

**Gate resistors that left the trim readings unsettled.** With the K0 gate resistors at about
0.75 us against their gates, the tc bench at tt chose K0 = 126, K1 = 20 and K2 = 3 and gave
2.96 ppm/C, where its fit predicted a spread of 0.154 mV and the sweep gave 0.586 mV, and over 10
mismatch samples one sample left K1 at 31 (trim_codes_inside missed; drawn, `signoff sim
signoff/faitrim.toml tc --corner tt --samples 10`, run build/mm1). At -40 C the core starts about
12 us into the power-up, the gates follow the channel up and were still settling at the bench's
20 us reading, and VREF moved by 45 uV after it with the start codes (run build/vgsettle). With the
resistors at a quarter (about 0.2 us) the same bench at tt chooses K0 = 128, K1 = 21 and K2 = 8 and
gives 0.69 ppm/C, a spread of 0.137 mV against 0.159 mV predicted, and the loop keeps 74 to 89
degrees of margin and 10.6 to 15.2 dB of gain margin at K0 = 0, 128 and 255 (runs build/tB and
build/lB). Without the resistors the trim is the same.

**K1 at the end of its range in one mismatch sample.** The PWL segments sit at 1.0 to 1.5 V, so
with their gates on vg the NMOS halves of the PWL switches barely conduct. The 2u/10u switches of
every bit put 2.5 to 3.4 kOhm across a shorted 9.68 kOhm LSB segment at 125 and -40 C (DC op, tt,
K1 = 21; 0.9 to 1.6 kOhm with the gates on VDDA, run build/dcsweep), so the code's weights were no
longer binary and followed temperature. Over 10 mismatch samples at tt sample 10 took K1 = 31, the
end of its range (trim_codes_inside missed; drawn, run CI8, and the same with DC sweeps, run
build/dc_tc_all). Three attempts:
1. With the K0 gate resistors at a quarter, sample 10 still took K1 = 31 (run CI8; the note on
   gate resistors above).
2. The three low bits' switches widened with 1/r, 16u/80u, 8u/40u and 4u/20u, which puts 0.43 to
   0.60 kOhm across the LSB segment. Sample 10 still takes K1 = 31, and sample 8 now takes
   K2 = 0, the other end of a range; the other eight keep K1 between 11 and 27 and K2 between 5
   and 15 (run build/w_tc_tt; tt K0 = 128, K1 = 20, K2 = 7).
3. The second divider tap raised by 10.5 mV, so that the second knee moves from 70 to 80 C and
   K2 would need a steeper slope. It went the other way: at tt K2 fell to 6 and K1 rose to 22, and
   slow_cold kept K2 = 1 (run build/k_tc_tt, samples 1 to 5, and build/k_tc_sf). The tap is back.
4. The rectifier mirror of the PWL cells (xmn1, xmn2) at 32u/16u in place of 8u/4u. The knee
   sits where the threshold branch overtakes the copy of the node-A branch, so the mirror's
   mismatch moves it by its current error over the degenerated pair's transconductance of about
   3 uS. Over 64 instances of the cell at tt, code 16 and 45 C, the knee's sigma is 11.6 mV at
   8u/4u, 5.0 mV at 16u/8u and 2.5 mV at 32u/16u, and a pair four times larger changes nothing
   (run build/knee). A knee sigma of 11 mV is about 11 K of knee temperature, and it, not the
   ranges, spread the codes. At 32u/16u the tc bench chose worse codes, though: tt took K0 = 127
   and gave 2.88 ppm/C, sample 6 took K2 = 0 and sample 7 K1 = 0 (run build/tc10_r1_runs). The
   next two notes give the two faults of the model that this showed.

With the rectifier at 16u/8u and both faults of the model mended, K2 still ended at 0 in samples 8
and 9, where the spread that the fit predicts falls by 4 to 12 uV from K2 = 1 to K2 = 0, and K1
reached 29 in sample 10 (run build/tc10_r3_runs). The ranges were then centred: cell 2 has a
122.3 kOhm fixed part with 12.24 kOhm steps, so its slopes are lower at every code, and cell 1 a
fixed part of 75 kOhm in place of 100 kOhm. A first 70.5 kOhm put cell 1's slope at code 31 at
48.10 uV/K with ff transistors and worst-case passives, over its 48 uV/K limit (crossing run
build/crossings_pwl/passives). With 75 kOhm the PWL slopes hold with 0.29 uV/K to spare at cell
2's code 0 (slow_cold), 0.50 uV/K at cell 2's code 31 (ss with best-case passives) and 1.64 uV/K
at cell 1's code 31 (ff with worst-case passives; runs build/signoff pwl and
build/crossings_pwl5). Over the 10 samples K1 lands between 15 and 27 and K2 between 1 and 14
(run build/tc10_r5_runs). K2 stays in the lower half of its range, since the dice need cell 2's
gentlest slopes and its code 0 sits within 0.3 uV/K of the lower limit. In samples 8 and 9, which
take K2 = 2 and 1, the spread that the fit predicts changes by under 4 uV over K2 = 0 to 8 and by
11 uV over K2 = 0 to 14, so K2 there follows small differences of the fit.
The widened switches stay, since they keep the codes' weights binary.

**Knee widths through zero.** With the sharper knees of the 32u/16u rectifier the block readings
gave knee widths of 0.05 to 1.6 mV at -40 C against about 2 mV at 45 C, and the quadratic through
the three block temperatures went below zero between them. There the model's cell turned its
current round, and at sample 6 the fit predicted VREF 0.54 mV above its mean at -40 C and 0.52 mV
below it at -25 C (run build/tc10_r1_runs). The widths are now carried on their logarithm, and
the same readings then predict a spread of 0.85 mV against 0.98 mV swept.

**The K0 string read between two held voltages.** The resistor deck held the K0 string between
the emitter node's and node A's levels and added the steps of single bits. Held that way, each
segment moves the voltage at the other switches, so at code 127 the sum came to 6270.8 Ohm
against 6251.4 Ohm read directly, 0.4 of a code (tt, -40 C, run build/r4_string). With the
16u/8u rectifier the trim at tt chose K0 = 127, one step across the MSB, and the sweep gave
0.60 mV against 0.17 mV predicted (3.04 ppm/C), and the model bench missed model_agreement with
0.74 mV (runs build/tc10_r2_runs and build/model_r2_runs). The deck now drives the string with
the core's string current, as the loop does, and the sum is then 2.7 Ohm off at code 127 and at
most 13 Ohm off at code 255. The trim at tt then chooses K0 = 128 and gives 0.81 ppm/C, slow_cold
0.87 ppm/C and fast_hot 0.72 ppm/C, and model_agreement is 0.100 mV (runs build/tc10_r3_runs,
build/tc3_r3_runs and build/model_r3_runs).

## Calibration logic and shifters

**d_cosim reset.** ngspice's Icarus shim writes 0 to every input before any Verilog process runs,
so a reset held low from time zero was never an edge, and the outputs read 0 (DAC code 0, the
start-up hazard of the review) until the first clock. The simulation-only wrapper holds the reset
released for the first 1 ns, so Icarus sees the falling edge. The synthesised RTL is unchanged.

**Shifter bench run time.** The first shifter bench took 12 minutes of CPU because ngspice caps the
step at the print step (`.tran 0.1n 110u`, about 1.1 M points). A 5 ns print step takes 11 s, and
the edges still come from the source breakpoints.

**Icarus $isunknown.** In Icarus 13, `$isunknown` on a concatenation returned 1 with every bit
known, so the testbench reported false unknowns. The testbench uses a reduction XOR compared with
`1'bx`, which also catches z.

**Hot leakage of core devices in the shifters.** Thin-oxide inverters inside the shifters leaked 13
to 15 nA at fast_hot. Thick-oxide devices there leak 2.6 nA at worst.

**Shifters that hold a search when VDDD is lost.** An up-shifter keeps its state while VDDD
is absent. With VDDD lost in the middle of the search and VDDA up (review run vddd_loss at tt,
5 mV injected), the VDDA side kept cal high and the half-finished code 44; the watchdog closed the
loop 4.5 us after VDDD began to fall, and the code stays until leakage flips the latches. A clear
of the ten calibration shifters from the VDDA side, analog_ok inverted through a weak inverter
into 0.6 pF, fixed that run, but the sign-off run of that revision then stopped in three slow_cold
power-ups that had run through before, so the clear was taken out again. The ten calibration
shifters are now gated instead: each output goes through a NOR with analog_ok on the VDDA side
(lsupg), and the latches themselves are left alone. With analog_ok low, cal, eq, lclk and half are
low and the DAC sits at mid code, whatever the latches hold.

## Simulation time and convergence

**A cold trim point that stalled at every ramp.** With the gate rail, the tc bench's trim at
slow_cold stalled on its first point (start codes, -40 C) in the npn model with the 1, 3 and 2 us
ramps, each time about 0.5 us after the ramp had ended, while the bias loop was starting (run
build/c2). The same point ran through with a 20 ns step limit, so a point that stalls three times
is now run once more with it, and the settle bench runs a stalled transient again with a 10 ns
limit. The slow_cold trim then ran with three points retried (run build/c3).

**The tc bench past its 30-minute time-out.** With the gate rail and the rebuilt K0 string, one
power-up transient of the whole cell took 28 to 47 s of CPU at tt from -40 to 125 C beside a
running sign-off, against 24 to 35 s for the circuit before (one point of the sweep deck for each circuit, run
side by side outside the sign-off). The bench runs 13 such points for the trim and 34
for the sweep, and the sign-off run on a clean clone stopped it in the sweep at all three corners
and in the mismatch samples (run CI7, stopped after 2 hours). With 60 minutes the next whole run
took 2 hours 23 minutes on 8 cores, tc and its ten samples 390 minutes of CPU and the cal bench
435 (run CI8), and the project's CI stopped such a run at its 2-hour limit. The bench now reads DC
sweeps (next note).

**DC sweeps in place of power-up transients.** With the array's self-heating off and the 1 TOhm
node shunts, `op` of today's whole cell converges by gmin stepping: at tt it gave VREF 1.199648 V
at 27 C and 1.199587 V at -40 C in about 10 s each, the values of the power-up transients, and a DC
sweep of temperature from -40 to 125 C in 5 K steps took 55 s for all 34 points, each from the
one before, where the transients took about 15 minutes (run build/dcsweep). The tc bench now
reads its 13 trim points and its sweep from DC sweeps, and runs a point as a power-up transient
only where its sweep fails or its amplifier inputs are more than 10 mV apart, as another solution
of the circuit would leave them. At tt the 13 trim points of both ways agree to 6 to 13 uV, the
transients reading higher at the end of their 20 us, and the search chose the same codes (128,
21, 8). Over the three corners and 10 samples at tt no point fell back to a transient, and a tc
run took 6.5 minutes at tt alone, against about 31 (runs build/dc_tc and build/dc_tc_all).

**Power-up stalls in the calibration deck at slow_cold.** In run CI8 the cal deck of slow_cold
sample 8 stopped at 1.512 us with a timestep of 1.25e-20 s in npn unit x0 of the array, so
offset_cal had no figure there. The first 5 us of the 20 slow_cold samples, with the deck's 10 ns
step limit and today's cell, stopped in sample 6 at 1.515 us, where the bias's start-up kick pulls
the cascode line pc down at 9 V/us and the core's npn turn on from zero current. With the kick
device four times longer sample 6 ran through and sample 8 stopped at 1.617 us instead, so the kick
stays as it was (runs build/screen). As in the notes below, the stall moves with any change rather
than going away. The cal bench is therefore a command bench around the same deck, which runs a
deck that stops with a timestep too small again, and prints how many times it did. The startup
deck then stopped the same way at slow_cold with a 1 us ramp, at 1.49 us (run build/fresh), and
is a command bench with the same retries now; that ramp ran through at a 20 ns step limit (run
build/su_sc).

**The calibration runs took half of the sign-off run.** The cal bench's 66 whole-circuit runs of
34 us took 8.5 to 9 minutes each at tt with eight running side by side, over half of the CPU of a
sign-off run that was heading for two hours on this machine (run CI9 on a clean clone, stopped
after 33 minutes; during run CI10 `top` showed 43 % of the CPU stolen by the hypervisor). Their time
points are set by truncation error, not by the step limit: at tt with 9.5 mV injected, 20 ns in
place of 10 ns took 333 s in place of 343 s, and a clock with smooth edges and no breakpoints was
slower still (run build/clk). A trtol of 20 took 255 s, the trapezoidal rule 265 s and a relative
tolerance of 1e-3 in place of 1e-4 170 s, each with the same code and an offset after calibration
within 0.01 uV. A first run at 1e-3 with the configuration's 1e-4 after a stall was tried in run
CI10: half of the first runs stopped with a timestep too small, most at 1.39 to 2.7 us in the
power-up and two at 12.7 and 20.7 us, and the runs that ran again took 710 to 900 s against 320
to 450 s for those that ran through, against about 520 s at 1e-4 alone (run CI9). That is slower,
so the bench runs at 1e-4 with a 20 ns step limit, and a run that stops again with 10 and then
7 ns. Where both tolerances ran through they agreed: slow_cold samples 2 and 3 gave 0.279753 and
0.026465 mV at 1e-3 and 0.279754 and 0.026463 mV at 1e-4, with the same codes (runs
build/rel3_sc and build/rel4_sc).

**The sign-off ran past two hours.** The CI run of the commits before this note did not end
within its two hours. Each ngspice run's CPU time, read at tt with no mismatch (run build/survey,
17 minutes on eight cores, times in its ngspice_times.txt): a calibration run took 186 s alone and
240 s beside six others, and its 66 runs were still half of the sign-off's CPU; next came the tc
bench (13 runs of about 4 minutes), the pwl bench (6.4 minutes a corner, and again under a
planted fault), the decision bench (20 samples of 1.5 minutes) and the settle bench (8 minutes a
corner). The calibration run at tt with 9.5 mV injected had 9134 time points and 47534 Newton
iterations, 84 % of its time in the models and three quarters of it in PSP; its points go to the
clock's edges (about 40 an edge, 160 a microsecond while the logic waits) and to the latch's
decisions (about 500 more a bit). Tried on that run (runs build/prof): the trapezoidal rule with
XSPICE's trtol at 14 took 31358 iterations, trtol 14 alone 39326 and 20 35533, each with the same
code and an offset after calibration within 4 nV; a 50 or 100 ns step limit fewer points but
about as many iterations; gear's maxord 3 changed nothing; trtol 30 stopped at 1.4 us; a start
from the DC operating point at full supply found no operating point. itl4 = 30 and clock edges of
1 or 20 ns changed nothing, chgtol 1e-12 gave a wrong code (1.77 mV after calibration) and 1e-13
stopped at 1.4 us (those four runs were not kept). The cal and settle benches now run the
trapezoidal rule at trtol 14 first, and a run that stops with a timestep too small runs again
under gear at trtol 7, then at 10 and 7 ns. At slow_cold 8 of 20 first runs stopped in the
power-up and ran through under gear, one of them at 7 ns, and the largest offset is 0.279755 mV
against 0.279754 mV under gear (run build/cal_sc_trap); the settle figures are the same at the
three corners (run build/settle_trap, where fast_hot ran again under gear). Run CI11, `.ci/run` on
a clean clone with this change, then took 58.5 minutes on 8 cores (52 of them in faitrim's spec
runs), and 15 of its 66 first calibration runs stopped, two of them at 16.7 and 18.2 us. Run
CI12, with the project's rows reordered so that the pwl and tc mismatch rows start first, took
59.2 minutes (spec runs 3161 s against 3122 s), and run CI13 in the same order 63.9 minutes (3438 s):
the review run ramp_clock, about 10 minutes long, then started 48 minutes in, behind the tc samples,
and ran last alone. The rows are back in CI11's order, where the review rows come first.

**Two operating points of the pwl bench, 30 uV apart.** The pwl bench with temperature as the inner
sweep and vsel at 0, 1 and 2 took an eighth of its CPU, but read VREF up to 34 uV lower than the
bench's own order (vsel inside temperature, in steps of 0.25) from a temperature between 60 and
110 C upward, which differs between the three settings and the two codes, with the same readings
below it (run build/pwl_order, tt): slope2_max was 39.41 against 38.65 uV/K. Both are DC solutions
of the same circuit, so some part of it seems to have two states 30 uV apart in VREF above 60 C.
Not explained yet, and the bench keeps its order; vsel in steps of 1 inside temperature ran gmin
stepping again and again and had not ended after 9 minutes beside other runs (run build/pwl3).

**The decision bench stops at tt sample 11.** In the whole sign-off runs of the four-cycle
comparator (build/run_ci5 and build/run_ci6), one transient of the decision bench's threshold
search at tt sample 11 fails its initial operating point (timestep too small at node iota, after
gmin and source stepping), so the sign-off has no decision_error figure for that sample and the
row stays unmeasured at tt. The other 19 samples give at most 0.328 LSB. Not mended: the row is
in signoff/pending with the comparator's miss.

**A stalled last point stopped the tc bench.** The tc bench's trim deck gained a last point (the
untrimmed VREF at 27 C). At tt without mismatch that point's ramp stalled at 1.8 us in node c2,
and batch ngspice then exits 1 with "no simulations run", so the bench failed where it should have
retried the point with the slower ramp (run build/run_tc_mm10, `signoff sim signoff/faitrim.toml tc
--corner tt --samples 10`). Both decks of the bench now end their control block with `quit 0`, and
every point is still judged by its own measure window.

**Whole-circuit transient at 300 s of CPU.** The calibration run took about 300 s at tt, three
times its budget. XSPICE had cut trtol to 1 for the whole circuit because d_cosim is in it, which
doubled the time points (18200 against 10000 with the usual trtol of 7, same code and offset to
1 uV). `set xtrtol=7` in the sign-off start-up lines keeps the analog value. The calibration deck
now ends at 25 us instead of 30 us. The trapezoidal rule took a quarter fewer points than gear at
tt, but stopped with a timestep too small in 5 of the 20 slow_cold samples, so gear stays.

**Cold transients five times slower.** At slow_cold the same deck spent 680 s of its 700 s in
Sparse 1.3's factorisation, against 37 s at tt, with the same number of iterations. The tiny
conductances of a cold circuit make that solver slow. KLU factors the same matrix in 19 s, with the
same code and an offset within 0.4 uV, so KLU is the solver of every run. The AC benches go back
to Sparse 1.3 (next note), because KLU breaks .noise.

**Singular operating point.** The AC benches (psrr, noise) stopped in the operating point with a
singular matrix at the internal nodes of the dummy npn units, whose terminals are all at VSS. A
1 TOhm shunt on every node (`option rshunt`) and Sparse 1.3 give a clean operating point. The loop
bench, which had converged by chance, uses the same options.

**Power-up ramps stopping in the npn array.** In the first whole sign-off run the startup bench at
tt with a 1 us ramp stopped at 0.32 us with a timestep of 6e-20 s in Q1, as the collector current
started from zero. Any small change of the solver settings moved the stall elsewhere rather than
removing it. A 1 TOhm shunt from every node to ground (`rshunt`, 3 pA at 3 V, far below every
branch current and 8 uV of droop on the held copy of x over a search) gives the inner nodes of
the npn units a path, and the ramp runs at every corner.

**The VDDD-loss review deck stopped.** With the PWL cells and the K0 reading of commit 3763d2f,
run CI14 stopped the review deck vddd_loss with a timestep too small at 12.4 us, on the bias
block's node of1 while VDDD falls, so rows vddd_loss_loop and vddd_loss_code gave no figure and
the sign-off ended SIGNOFF FAIL. With a 10 ns step limit in place of 20 ns the deck runs through,
with the loop closed on code 32 (run build/vl10). CI14 also took 79.7 minutes on 8 cores, against
58.5 minutes for run CI11: its tc runs took 6.8 minutes on average, the model bench 14.4 minutes
and a decision sample 2.4 minutes (from the run folders' file times). The cause is not isolated.

## Start-up and calibration sequences

**Stale last-bit decision after a clock pause.** With the clock stopped for 8 us while y
integrated in the last bit, the trip reached the FSM through its two-flop synchroniser only after
the FSM had left the search, so READY rose on code 33 with 0.471 mV. The FSM now restarts on a
trip in the settling wait too, and the Icarus testbench has that case.

**Comparator follower lag at 3.6 V.** A follower output can fall only at its 25 nA sink into
40 fF, about 0.6 V/us. After the first bit took y 0.7 V up, the follower difference still read
+17 mV at the next latch clock while y was 107 mV below the copy, so that decision was wrong
(0.591 mV after calibration with 5 mV injected at 3.6 V). Both followers now take another 200 nA
while eq is high, which gave 0.093 mV in that case (0.148 mV once the test offset was injected
by threshold shift instead of a 0 V source, below). The latch's average current while
calibrating grows by an estimated 67 nA. It was already 1.30 uA at fast_hot against the plan's
1 uA, which is not a row of the specification.

**Offset after calibration of 0.426 mV at fast_hot.** The switched follower sink moved a third of
the mismatch samples by one code, mostly the wrong way, and in the second whole sign-off run
sample 14 of fast_hot landed on code 27 with 0.426 mV (code 28 gave 0.071 mV before the change).
Worst of 20 samples was then 0.393 mV at tt and 0.356 mV at slow_cold. The decisions carry an
error of up to about 0.85 LSB whose cause is not found yet. cal_ends at -9.5 mV also lands on
code 5 with 0.31 to 0.34 mV. Attempts at the offset_cal row so far:

1. Sink of 200 nA switched in during eq (above): 0.426 mV at fast_hot sample 14, second sign-off
   run, schematic.
2. Steady 100 nA sinks in place of the switched ones: the five samples that had moved (tt 4, 10,
   14, 18 and fast_hot 14) went back to their earlier codes (fast_hot 14 at 0.070 mV), but the
   100 us ramp to 3.6 V with 5 mV injected (ramp_calibration row) gave 0.434 mV in the third
   sign-off run (which also had abstol 1e-10), so the switched sink stays.
3. The comparator that reads y against m, with the larger followers and StrongARM inputs of attempt
   2 in the decision list above, and the 2u/20u ladder. fast_hot sample 6 ended on code 31 with
   0.418 mV (`signoff sim signoff/faitrim.toml cal --corner fast_hot --samples 20 --schematic`, run
   build/runs/cal_fast_hot, stopped after 6 samples), where samples 1 to 5 gave 0.006 to 0.137 mV.
   With the cross-coupled pairs of 2.4u/1u and the VDDA-gated eq sinks (above), sample 6 again gave
   0.418 mV (run build/runs/cal_fast_hot_v5). In a copy of that sample's deck with y and m saved,
   the first decision (code 32 with half) read y 58 mV below m and the last one (code 31) read y 88
   mV above m. That is 145 mV for one code, where a later bit gives about 50 mV per LSB and the DNL
   bench gives this sample at most 0.24 LSB. So the first bit integrates differently from the
   others. The search starts while the loop is still leaving its power-up, and y and m jump to about
   2.55 V when it starts. The decision bench cannot see this, because its decision bit is the second
   one and its stand-ins start clean. A first bit whose decision is discarded, or a longer wait
   before the search, is the next thing to try; both are changes to the FSM.
4. The FSM's wait before the search grew from 8 to 15 clock cycles, with the first-cut comparator
   sizes (8u/2u followers, 8u/1u inputs) and the 2u/20u ladder, on the drawn core. The offset
   before the search at slow_cold fell from 119 mV to 0.7 to 2.1 mV (sample 5, runs build/run_sc5
   and build/run_sc5b). In the whole sign-off run (`make test` on a clean clone) the worst of 20
   samples was 0.344 mV at fast_hot (sample 1) and 0.318 mV at tt (sample 1), but slow_cold sample
   7 ended at 0.616 mV, and tt sample 3 stopped in ngspice with a timestep too small at 10.21 us,
   the instant cal rose.
5. 8 pF from x to VDDA (the phase margin entry above). A whole sign-off run of that revision on a
   clean clone, stopped after its cal bench, gave at most 0.401 mV at tt (sample 5), 0.420 mV at
   slow_cold (sample 18) and 0.3996 mV at fast_hot, and tt sample 3 stopped in ngspice at 0.57 us
   (drawn core; run folders copied to build/run_ci8pf). In a copy of tt sample 5's deck with the
   latch nodes saved, the last bit (code 39 with half) held the StrongARM's gates 13 mV apart the
   wrong way and was still decided high: the precharge devices lift both outputs about 0.4 V over
   VDDA as arm rises, the outputs part by a few mV before the inner nodes do, and the cross pair
   regenerates on that. Code 38 would have given 0.05 mV.
6. The StrongARM's tail from 0.6u/0.5u to 0.6u/4u, so the input pair integrates for longer before
   the cross pair regenerates. That copy of tt sample 5 then ended on code 38 with 0.049 mV (the
   cross pairs at 2u/1u alone, or with 75 fF hold capacitors, left it on code 39). Over 20 samples a
   corner (`signoff sim signoff/faitrim.toml cal --samples 20`, run build/run_tail1, drawn core,
   stopped after 48 of the 60 runs; the bias's start-up change before it drew other samples) it gave
   at most 0.522 mV at tt (sample 6), 0.982 mV at slow_cold (samples 4, 8 and 20 stayed on code 32
   with about their offset before the search) and 0.402 mV at fast_hot, and tt sample 11 stopped in
   ngspice with a timestep too small at 10.71 us, the instant cal rose, in the npn array. The tail
   went back to 0.6u/0.5u. With it, the whole sign-off run on a clean clone of the commit that took
   it back gave the same three worst samples (0.522 mV at tt sample 6, 0.982 mV at slow_cold sample
   4, 0.529 mV at fast_hot; runs build/run_ci7af and build/run_ci3), so the tail was not their
   cause, and tt sample 11 ran through (0.070 mV). In a copy of tt sample 6's deck the last bit
   (code 31 with half) held the gates 10 mV apart the right way (y 21 mV above m) and was decided
   low with either tail; the followers alone put 5.5 mV of that sample's offset between y and the
   gates. The three slow_cold samples that stay on code 32 have offsets of -0.87 to -1.11 mV before
   the search, so their first bit (code 32 with half) was decided high against about -1.2 mV. The
   latch cell already notes that at slow_cold the first bit is not covered by the eq sinks, because
   the latch's bias only starts when cal rises; a first bit whose decision is discarded while the
   followers and their bias settle is the fix to try there. At the last bit about 27 mV a trim LSB
   reaches y and, after the followers' lag, about 16 mV the gates, while the comparator's offset
   reaches 10 to 13 mV in the worst samples. Meeting 0.4 mV over 60 samples needs that offset well
   under a third of an LSB at the gates: a longer integration in each bit (a fourth clock cycle,
   about 3 us more of settle), or larger followers and StrongARM inputs, are the next things to try.
7. The decision bench in a copy with FSM timing of four and five clock cycles a bit (1.25 and
   1.75 us of integration in place of 0.75 us) gave the same flip points as each other, and the
   worst of 20 samples at tt fell from 0.641 to 0.422 LSB. In a copy of the worst sample's deck
   with the latch nodes saved, y reached 43 mV a trim LSB and the gates 34 mV, and the StrongARM
   needed 12.7 mV at its gates to flip, 8 mV of it from its own input pair (8u/1u, 3.5 mV sigma
   between the two). The search now takes four cycles a bit, and the StrongARM's inputs are
   16u/1u and its cross-coupled pairs 2u/1u. Larger inputs (16u/2u, 32u/1u) and larger followers
   made the decision depend on the bit before it (5.4 LSB after a bit at code 0 in one sample),
   so they were not kept. The follower sinks went from 1u/8u to 2u/16u, since their mismatch
   moves a follower's level by about 3 mV. Worst of 20 samples at tt: 0.234 LSB for those rows of
   the first 12 samples that finished (`signoff sim` of the decision bench in a configuration
   outside signoff/, run build/x_dec4i, drawn core).
   The cal bench over 20 samples a corner then left tt sample 4 on code 32 with 0.950 mV (run
   build/run_cal4p, stopped after 6 samples). In a copy of its deck the followers were still
   falling at their 25 nA through the whole first bit, 13.6 mV apart the wrong way while y sat
   118 mV below m: the latch's bias started only when cal rose, the mirrors took about 0.5 us, and
   the followers charged up unloaded in the meantime. This is the first-bit error that slow_cold
   had shown, made worse by the larger StrongARM inputs and sinks. The latch's bias now runs
   whenever the bias block does (0.5 uA more supply current after calibration). Over 20 samples a
   corner the cal bench then gave at most 0.185 mV at tt, 0.330 mV at slow_cold and 0.242 mV at
   fast_hot, and slow_cold sample 10 stopped in ngspice with a timestep too small at 0.52 us of
   the supply ramp (`signoff sim signoff/faitrim.toml cal --samples 20`, run build/run_cal4q,
   drawn core). Copies of that deck ran past the stall to 2 us with a 10 ns step limit, with
   XSPICE's trtol at 1 and with gmin at 1e-11 alike, which points at the solver rather than the
   circuit. The cal deck now limits its step to 10 ns, and all 60 runs end at the same figures as
   before, sample 10 at 0.002 mV (run build/run_cal4r), so offset_cal is met. The decision bench
   on the final latch gives at most 0.328 LSB at tt, with 2 of 20 samples over 0.3 LSB (run
   build/run_dec5, drawn core), and decision_error stays in signoff/pending. The changed latch
   draws other mismatch samples, so sample numbers do not carry over from the runs before it.

**The decision bench on the drawn input stage.** The decision bench moved the threshold of the
amplifier's + input device, which has another name once ota_input is extracted, so in the whole
sign-off run on a clean clone every run of it stopped with no value (run build/run_ci7af); its
earlier figures (0.266, 0.234 and 0.297 LSB) came from the schematic and from mismatch draws that
the 8 pF on x and the bias's start-up change have since moved. It now moves the threshold of the
y-side load xloady, which is not drawn, reads the shift back, and turns shifts into input offset
through the slope it measures, where it had divided a threshold shift by an input-offset LSB. At
tt on the drawn core 4 of the 8 samples that finished exceed 0.3 LSB, worst 0.547 LSB at sample
3 (`signoff sim signoff/faitrim.toml decision --samples 20`, run build/run_dec_load, stopped
after those samples), and the whole sign-off run on a clean clone gives 0.641 LSB (sample 18),
with 5 of 20 samples over 0.3 LSB (run build/run_ci3). That is the comparator offset that
offset_cal shows, and decision_error joins it in signoff/pending.

**Power-up ramps that stop in ngspice.** Two runs of the second sign-off run stopped with a
timestep too small while the supplies ramped: startup at slow_cold with a 1 us ramp (3.78 us, node
s of the core's cascode bias) and cal_ends at slow_cold with 9.5 mV (0.41 us). The same decks ran
through with Sparse 1.3, without the node shunt, or with abstol 1e-10, and gave VREF 1.2014 V and
0.086 mV. The stall moves with any solver setting, which points at the npn13G2 model near zero
current rather than at the circuit. An abstol of 1e-10 for every run was tried in the third
sign-off run. It stopped the tc bench's temperature sweep at tt at every retry, so it was dropped.
Once the offset source left the error amplifier, the sign-off run of 2026-12-25 (`signoff run
signoff/faitrim.toml`, schematic) ran both of those decks through (1.2014 V and 0.184 mV), and
stopped instead in two offset_cal samples at slow_cold: 12 at 1.874 us and 18 at 1.864 us, both in
xq2_1 of the npn array. Sample 12 stops at the same instant with itl4 at 10, 40 and 100, so more
Newton iterations do not help; with XSPICE's own trtol of 1 instead of 7 it runs through (0.150 mV,
code 34). At that instant VDDA is up but the core has not started: the collector cascodes' gate
node s is still rising (0.33 V), the collectors sit at 0.08 V and every npn is saturated with VB at
0.93 V. The cause is not removed; offset_cal stays in signoff/pending with the two stalls named.
A core start-up that holds the collectors up before VB rises would keep the npn units out of
saturation and is the next thing to try.

**VREF overshoot and npn breakdown during power-up.** With a 1 us ramp at tt VREF peaked at
1.562 V, at fast_hot at 1.707 V, and at slow_cold the largest npn Vce reached 1.622 V, over the
kit's BVCEO minimum of 1.4 V; the 100 us ramp at slow_cold stopped in ngspice at 94 us (schematic,
`signoff sim signoff/faitrim.toml startup`, before the rows startup_overshoot and startup_vce
existed). The output stage and the core's start-up lifted VREF and VB before the bias and the
cascode gate were running. Attempts, each with the startup bench at every corner and both ramps:

1. Holding only the output stage while the bias started: the overshoot went, but Vce reached
   2.05 V, since the cascode gate rose to VDDA with VB still low.
2. Keeping the core's start-up chain on from the first microvolt: the core then never left its
   zero-current state.
3. A diode clamp from each collector to its emitter node: Vce 1.9 V.
4. Diode clamps of 1u/1u from each collector to VB: Vce 1.8 V; at 10u/1u Vce held, but then the
   pwl bench's operating point failed at slow_cold and fast_hot (below).
5. Core hold and collector hold while bias_ok is low: the 100 us ramp at slow_cold stopped in
   ngspice at about 94 us.
6. Holding x, the output stage's gate, at VDDA and letting go at once when bias_ok rose: all six
   runs met both rows, but VREF still rose for about 8 us after the release, into the start of
   the search, and the cal bench at tt gave 0.287 and 0.472 mV.

The design now holds the core's cascode gate and both collectors low and pulls VREF down while
the bias reports that it is not running (bias_ok, a NOR of its start branch and its VDDA monitor),
releases them through a weak inverter into a MiM capacitor, and clamps the cascode gate to within
two diode drops of VB. All six runs meet both rows: VREF peaks at 1.1997 to 1.2153 V and Vce at
0.63 to 1.29 V (run build/run_su21, drawn core extracted).

**No operating point with the power-up hold.** Once the hold's gate followed bias_ok alone, the
loop, psrr and noise benches found no DC solution at any corner, on the drawn core and on the
schematic alike (gmin stepping, source stepping and ngspice's transient fallback all failed; runs
build/run_c6 and build/run_c6s). With the four hold devices' gates tied to VSS the same deck
solved at once, and removing any three of the four did not help, nor did nodesets of every node
from a settled transient, optran with a supply ramp, more gmin and source steps, or KLU. On the
way to a solution ngspice passed through states in which the bias was not yet running, the hold
closed on the core, and no later step reopened it. The hold is now also gated by a power-up
pulse, por, which a supply ramp lifts through a MiM capacitor and only leakage discharges. In a
DC solution por sits at VSS and the hold is off, and the loop bench at tt solved again (phase
margin 71.7 degrees, run build/run_loop1).

**Self-heating lost in the extracted npn array.** The schematic runs every npn13G2 with selft=0.
Magic's extraction carries no such flag, so the extracted array ran with the kit's self-heating
on, and at tt ngspice's DC solution failed in the pwl bench with "the temperature limiting
function received NaN" (run build/run_pwl8). With selft=0 added to each unit of the extraction
the same deck runs at every corner (run build/run_pwl9). make layout now writes that netlist, and
our configuration names it as the array's extraction.

**Operating points of the pwl bench with the collector clamps.** With diode clamps from the
collectors to VB (attempt 4 above) ngspice found no operating point at -40 C or at 125 C from
scratch, nor with a PWL cell's threshold pin at VDDA (runs build/run_pwl4 to build/run_pwl8).
The clamp moved to the cascode gate, and the bench now sweeps its three settings inside one .dc
from 30 C, with the pin of a cell that is off 0.6 V above its tap, so that every point starts
from its neighbour's solution.

**An ideal source inside the error amplifier.** The first cut injected the test offset through a
0 V voltage source between the input selection and the + gate of the pair, set by a parameter of
the IP. The specification allows no ideal source inside or between the IP's blocks, so the source
is gone and the benches that inject an offset now raise the + input device's threshold by
vos_inject (delvto, altered from the bench's control section). With the source gone the cal bench
at tt gives 9.46 mV before calibration for 9.5 mV injected and -9.74 mV for -9.5 mV, and 0.127 and
0.059 mV after (schematic, `signoff sim signoff/faitrim.toml cal --corner tt --samples 0`). A first
try with the opposite sign of the threshold shift swapped the two ends.

**Offset injection that the extraction cannot reach.** Once the benches simulated the extracted
ota_input, the + input device was four fingers with names of Magic's choosing, and the threshold
shift named xinp no longer had a device to reach. The injection moved to the first stage's loads
in ota.spice, which are not drawn. At tt on the schematic a 5 mV threshold step on the y-side
load alone gave -1.98 mV at the input, against 5.48 mV for 5 mV at the + input device (run
build/run_inj2). With the y-side load alone at -2.5 times the wanted offset, +9.5 and -9.5 mV
arrived as +9.42 and -8.69 mV, and -10.5 mV as -9.65 mV (run build/run_tt1), since the load's
current is not linear in its threshold. The shift is now split, half on each load in opposite
directions, 2.66 times the wanted offset in all, after +10.5 and -10.5 mV split at 2.5 times
arrived as +9.34 and -10.36 mV around the amplifier's own offset of about -0.5 mV at tt (run
build/run_tt2).

## Drawn core

These notes come from the drawn layout, judged by `signoff run signoff/ota_input.toml`.

**Switch stubs across the ladder's leg stubs.** When the ladder units grew to 2u/20u, we first
moved the switch column to the top of the ladder to shorten y and m. DRC then reported ten M2.b
and one V2.b markers in the tracks between the two columns (run build/l2_run1). At that height the
Metal2 stubs of the switches, which run to the leg tracks, met the stubs of the ladder rows that
end a leg and run to the same group of tracks. At the bottom of the ladder, beside the series
elements, the ladder's stubs reach only the node tracks, so the switch column went back there and
DRC is clean.

**Gate line on a Metal3 strap (m shorted to halfb).** To wire each true bit to both its NMOS and
its PMOS gate, the m switches' gates were tied to their gate lines by a Metal3 pad over the gate.
Magic's extraction then found m and halfb as one net (run build/l2_run2). xmhalf and xmend both
have m on the left, so the column joined their straps by a Metal3 line, and xmhalf's gate pad lay
on it. The switch columns now skip those joins, because every strap already has its own stub to
its track, and LVS matches.
