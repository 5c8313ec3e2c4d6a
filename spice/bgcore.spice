* Brokaw core: 1:8 npn pair, cascoded collectors, R3/R4/R5 string, divider and core start-up
.subckt bgcore vdda vss vg vref vb a vt1 vt2 cp cn icore hold
+ k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k0b_0 k0b_1 k0b_2 k0b_3 k0b_4 k0b_5 k0b_6 k0b_7

* npn pair, Q1 (4 units) on c1/e, Q2 (32 units) on c2/e2
xarray c1 c2 vb e e2 vss npn_array
xr3 e2 e vss rppd w=2u l=84.97u                $ 10.88 kOhm, delta VBE = VT ln 8 at 5 uA

* R4 is the K0 trim alone, about 6.4 kOhm at code 128 and 45 Ohm (0.55 mV at VREF at 27 C) a step.
* Every switch has Ron of about 0.05 r with its gate on vg, so the switches' positive TC stays a
* small part of R4 and of a step. With the same switches as on a VDDA gate (0.08 r at 45 C) the
* switches' bow took most of the PWL cells' work, and the trim chose K1 and K2 near code 1.
* The MSB sits at the emitter node and the LSB, whose switch is widest, at node A: the switches'
* capacitance on e lifted the core's gain by 10 dB at 3 MHz and took the loop's crossover with it.
xk0_7 e r4_1 k0_7 k0b_7 vg vss trimres r=6063.2 rw=2u wn=10.06u               $ MSB
xk0_6 r4_1 r4_2 k0_6 k0b_6 vg vss trimres r=3031.6 rw=2u wn=20.12u ng=2
xk0_5 r4_2 r4_3 k0_5 k0b_5 vg vss trimres r=1515.8 rw=2u wn=40.25u ng=5
xk0_4 r4_3 r4_4 k0_4 k0b_4 vg vss trimres r=757.89 rw=2u wn=80.5u ng=10
xk0_3 r4_4 r4_5 k0_3 k0g_3 vg vss trimres r=378.95 rw=4u wn=161u ng=20
xk0_2 r4_5 r4_6 k0_2 k0g_2 vg vss trimres r=189.47 rw=4u wn=322u ng=40
xk0_1 r4_6 r4_7 k0_1 k0g_1 vg vss trimres r=94.74 rw=10u wn=644u ng=80
xk0_0 r4_7 a k0_0 k0g_0 vg vss trimres r=47.37 rw=10u wn=1288u ng=161        $ LSB

* gate resistors of the four widest switches
* Above about 1 MHz each gate follows its channel, so the gate oxide no longer loads the string.
* With the gates on the shifters directly the core's gain rose by 10 dB from 0.3 to 3 MHz, and the
* loop crossed near the core's own poles with 18 to 30 degrees of margin. Each resistor times its
* gate's capacitance is about 0.2 us. At four times that, the gates were still settling when the
* tc bench read VREF after a cold power-up, and the trim at tt came out at 2.96 ppm/C.
xrg0 k0b_0 k0g_0 vss rhigh w=0.5u l=16u        $ 48 kOhm with about 4.4 pF of gate
xrg1 k0b_1 k0g_1 vss rhigh w=0.5u l=32u        $ 95 kOhm with half of that
xrg2 k0b_2 k0g_2 vss rhigh w=0.5u l=63u        $ 0.19 MOhm with a quarter
xrg3 k0b_3 k0g_3 vss rhigh w=0.5u l=63u        $ 0.19 MOhm with an eighth

xr5 a vss vss rppd w=1u l=115.6u              $ 29.5 kOhm, node A at about 0.29 V, K0 near 128 at tt

* collector cascodes and loads
xmc1 cp icore c1 vss sg13_hv_nmos w=10u l=1u       $ 5 uA, holds Vce of Q1
xmc2 cn icore c2 vss sg13_hv_nmos w=10u l=1u       $ 5 uA, holds Vce of Q2
xrlp vdda cp vss rppd w=0.5u l=237u            $ 120 kOhm, 0.6 V at 5 uA
xrln vdda cn vss rppd w=0.5u l=237u            $ 120 kOhm, matched to xrlp

* cascode gate step, icore through xrstep above a PMOS follower of the emitter node
xrstep icore s vss rppd w=0.5u l=1130u             $ 570 kOhm, PTAT step of about 0.57 V at 1 uA
xmpf m e s s sg13_hv_pmos w=8u l=1u            $ follower, its VSG offsets the cascode VGS
xmsns m vb vss vss sg13_hv_nmos w=2u l=1u      $ opens the chain while VB is low

* core start-up
* With VB low xmsns stops icore, s rises towards VDDA and xminj lifts VB. In operation s sits
* near VB (the follower VSG against VBE), so xminj is off.
xminj vdda s vb vss sg13_hv_nmos w=2u l=1u     $ start-up injector into VB

* cascode gate clamp
* While VB is still low the chain is open and the cascode gate rises towards VDDA. Two diodes
* hold it within about two VGS of VB, so the collectors stay near VB and Vce under BVCEO. In
* operation the gate sits about 0.6 V above VB and the stack leaks nothing that VREF shows.
* The clamp sits on the gate and not on the collectors: diodes from the collectors to VB left
* the operating point unsolvable from scratch at slow_cold and fast_hot.
xclamp1 icore icore cl vss sg13_hv_nmos w=2u l=1u $ small, carries at most the 1 uA of icore
xclamp2 cl cl vb vss sg13_hv_nmos w=2u l=1u $ as xclamp1

* power-up hold
* While hold is high the cascode gate, and with it the start-up, is off, so the core waits for
* a settled bias. The collectors are tied low as well, so that no node of the core floats.
xholdcg icore hold vss vss sg13_hv_nmos w=1u l=1u $ takes the whole icore
xholdc1 c1 hold vss vss sg13_hv_nmos w=1u l=1u $ only pulls against the 5 uA collector load
xholdc2 c2 hold vss vss sg13_hv_nmos w=1u l=1u $ matched to xholdc1

* divider, VB = 0.862 VREF, taps at node A's value at 15 C and 70 C
xrd1 vref vb vss rppd w=0.5u l=97.90u          $ 49.7 kOhm, sets VREF at 1.2 V
xrd2 vb vt2 vss rppd w=0.5u l=409.50u          $ 207.3 kOhm
xrd3 vt2 vt1 vss rppd w=0.5u l=34.16u          $ 17.4 kOhm
xrd4 vt1 vss vss rppd w=0.5u l=168.84u         $ 85.6 kOhm
xcvt1 vt1 vss cap_cmim w=20u l=20u             $ filters the PWL pair kick
xcvt2 vt2 vss cap_cmim w=20u l=20u             $ filters the PWL pair kick

.ends bgcore
