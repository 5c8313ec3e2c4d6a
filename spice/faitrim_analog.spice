* faitrim analog top cell: reference loop, calibration comparator and level shifters

.subckt faitrim_analog vdda vddd vss vref vsense
+ k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k1_0 k1_1 k1_2 k1_3 k1_4 k2_0 k2_1 k2_2 k2_3 k2_4
+ cal eq lclk half dac_0 dac_1 dac_2 dac_3 dac_4 dac_5 comp trip aok

* bias
xbias vdda vss vddd icore iota iflat ipwl1 ipwl2 ilatch analog_ok bias_ok vg pc bias

* Brokaw core and divider
* vsense is the divider top. The IP ties it to vref at the pin, and the loop bench opens it there.
xcore vdda vss vg vsense vb a vt1 vt2 cp cn icore bias_okb
+ k0a_0 k0a_1 k0a_2 k0a_3 k0a_4 k0a_5 k0a_6 k0a_7 k0ab_0 k0ab_1 k0ab_2 k0ab_3 k0ab_4 k0ab_5 k0ab_6 k0ab_7 bgcore

* curvature cells
xpwl1 vdda vss vg pc a vt1 ipwl1 k1a_0 k1a_1 k1a_2 k1a_3 k1a_4 k1ab_0 k1ab_1 k1ab_2 k1ab_3 k1ab_4 pwl rfix=75k rlsb=9.68k
xpwl2 vdda vss vg pc a vt2 ipwl2 k2a_0 k2a_1 k2a_2 k2a_3 k2a_4 k2ab_0 k2ab_1 k2ab_2 k2ab_3 k2ab_4 pwl rfix=122.3k rlsb=12.24k

* error amplifier
xota vdda vss cp cn vref y x m iota iflat calg calgb
+ da_0 da_1 da_2 da_3 da_4 da_5 halfa dab_0 dab_1 dab_2 dab_3 dab_4 dab_5 halfab ota

* power-up hold, until the bias runs and VDDA is above the detector threshold
* Without it the second stage's wide PMOS conducts in weak inversion during the ramp, before
* iota sinks anything, and VREF overshoots to about 1.55 V. The core is held too (bgcore).
* The hold lets go over about 0.2 us, since an abrupt release stopped ngspice at slow_cold.
* It acts only while por is high. A supply ramp lifts por through xporcap, and only leakage
* takes it down again, over milliseconds. In a DC solution por is at VSS and the hold is off,
* because with the hold gated by bias_ok alone ngspice found no operating point of the cell.
xporcap vdda por cap_cmim w=10u l=10u $ about 0.15 pF, far above the inverter's gates
xporleak por vss vss vss sg13_hv_nmos w=0.5u l=10u $ off, leakage alone discharges por
xporn porb por vss vss sg13_hv_nmos w=1u l=1u $ inverter of por, its gate a small load on xporcap
xporp porb por vdda vdda sg13_hv_pmos w=1u l=1u $ as xporn
xholdinvn bias_okb bias_ok vss vss sg13_hv_nmos w=0.5u l=10u $ weak, with xholdcap it releases in about 0.2 us
xholdporn bias_okb porb vss vss sg13_hv_nmos w=1u l=1u $ no hold once por is low
xholdcap bias_okb vss cap_cmim w=26u l=26u
xholdinvp bias_okb bias_ok holdp vdda sg13_hv_pmos w=2u l=0.5u $ pulls the hold up fast while the bias is not running
xholdporp holdp porb vdda vdda sg13_hv_pmos w=2u l=0.5u $ in series with xholdinvp, same size
xholdref vref bias_okb vss vss sg13_hv_nmos w=4u l=0.5u $ holds VREF near 0 V against the output stage

* comparator and watchdog
xlatch vdda vss y m cala calab eqa lclka ilatch calg calgb compa tripa latch

* trim codes up
* The static codes run from the gate rail vg, so the trim switches' gates do not follow VDDA.
xupk0_0 vg vddd vss k0_0 k0a_0 k0ab_0 lsup
xupk0_1 vg vddd vss k0_1 k0a_1 k0ab_1 lsup
xupk0_2 vg vddd vss k0_2 k0a_2 k0ab_2 lsup
xupk0_3 vg vddd vss k0_3 k0a_3 k0ab_3 lsup
xupk0_4 vg vddd vss k0_4 k0a_4 k0ab_4 lsup
xupk0_5 vg vddd vss k0_5 k0a_5 k0ab_5 lsup
xupk0_6 vg vddd vss k0_6 k0a_6 k0ab_6 lsup
xupk0_7 vg vddd vss k0_7 k0a_7 k0ab_7 lsup
xupk1_0 vg vddd vss k1_0 k1a_0 k1ab_0 lsup
xupk1_1 vg vddd vss k1_1 k1a_1 k1ab_1 lsup
xupk1_2 vg vddd vss k1_2 k1a_2 k1ab_2 lsup
xupk1_3 vg vddd vss k1_3 k1a_3 k1ab_3 lsup
xupk1_4 vg vddd vss k1_4 k1a_4 k1ab_4 lsup
xupk2_0 vg vddd vss k2_0 k2a_0 k2ab_0 lsup
xupk2_1 vg vddd vss k2_1 k2a_1 k2ab_1 lsup
xupk2_2 vg vddd vss k2_2 k2a_2 k2ab_2 lsup
xupk2_3 vg vddd vss k2_3 k2a_3 k2ab_3 lsup
xupk2_4 vg vddd vss k2_4 k2a_4 k2ab_4 lsup

* calibration interface up
* Gated by analog_ok, so that the analog side is in the logic's reset state (loop closed, latch
* idle, DAC at mid code) whenever the logic may be unpowered.
xupcal vdda vddd vss cal cala calab analog_ok lsupg
xupeq vdda vddd vss eq eqa eqab analog_ok lsupg
xuplclk vdda vddd vss lclk lclka lclkab analog_ok lsupg
xuphalf vdda vddd vss half halfa halfab analog_ok lsupg
xupdac0 vdda vddd vss dac_0 da_0 dab_0 analog_ok lsupg
xupdac1 vdda vddd vss dac_1 da_1 dab_1 analog_ok lsupg
xupdac2 vdda vddd vss dac_2 da_2 dab_2 analog_ok lsupg
xupdac3 vdda vddd vss dac_3 da_3 dab_3 analog_ok lsupg
xupdac4 vdda vddd vss dac_4 da_4 dab_4 analog_ok lsupg
* The MSB goes up inverted and is taken from outb, so that a missing VDDD reads as mid code 32.
xinvdac5n dac5b dac_5 vss vss sg13_lv_nmos w=0.42u l=0.13u $ core-cell inverter
xinvdac5p dac5b dac_5 vddd vddd sg13_lv_pmos w=0.84u l=0.13u $ core-cell inverter
xupdac5 vdda vddd vss dac5b dab_5 da_5 analog_ok lsupg

* results down
xdncomp vdda vddd vss compa comp lsdn
xdntrip vdda vddd vss tripa trip lsdn
xdnok vdda vddd vss analog_ok aok lsdn

* wire loads
xwvref vref vss cparasitic c=50f $ output run to the pin
xwvsense vsense vss cparasitic c=20f
xwvb vb vss cparasitic c=20f
xwa a vss cparasitic c=30f $ node A runs to both PWL cells
xwcp cp vss cparasitic c=20f
xwcn cn vss cparasitic c=20f
xwy y vss cparasitic c=10f
xwx x vss cparasitic c=10f
xwicore icore vss cparasitic c=20f
xwiota iota vss cparasitic c=20f
xwiflat iflat vss cparasitic c=20f
xwipwl1 ipwl1 vss cparasitic c=20f
xwipwl2 ipwl2 vss cparasitic c=20f
xwvg vg vss cparasitic c=60f $ the rail runs to 18 shifters, the core and both PWL cells
xwpc pc vss cparasitic c=20f

.ends faitrim_analog
