* Brokaw core: 1:8 npn pair, cascoded collectors, R3/R4/R5 string, divider and core start-up
.subckt bgcore vdda vss vref vb a vt1 vt2 cp cn icore hold
+ k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0b_0 k0b_1 k0b_2 k0b_3 k0b_4 k0b_5

* npn pair, Q1 on c1/e, Q2 (8 units) on c2/e2
xarray c1 c2 vb e e2 vss npn_array
xr3 e2 e vss rppd w=2u l=84.97u                $ 10.88 kOhm, delta VBE = VT ln 8 at 5 uA

* R4 is the K0 trim alone, about 2.1 kOhm at code 32 and 47 Ohm (1.5 uV/K at VREF) a step
xk0_0 e r4_1 k0_0 k0b_0 vdda vss trimres r=56.25 rw=10u wn=155u  $ LSB, switch Ron is 0.2 r at every weight
xk0_1 r4_1 r4_2 k0_1 k0b_1 vdda vss trimres r=112.5 rw=10u wn=77u
xk0_2 r4_2 r4_3 k0_2 k0b_2 vdda vss trimres r=225 rw=4u wn=39u
xk0_3 r4_3 r4_4 k0_3 k0b_3 vdda vss trimres r=450 rw=4u wn=19.3u
xk0_4 r4_4 r4_5 k0_4 k0b_4 vdda vss trimres r=900 rw=2u wn=9.7u
xk0_5 r4_5 a k0_5 k0b_5 vdda vss trimres r=1800 rw=2u wn=4.8u    $ MSB
xr5 a vss vss rppd w=1u l=117u                 $ 30 kOhm, node A at about 0.30 V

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

* collector clamps
* While VB is still low the chain is open and the cascode gate rises towards VDDA. Each clamp
* then holds its collector within one VGS above VB, so Vce stays under VBE plus one VGS.
* In operation the collectors sit about 0.27 V below VB and the clamps are off.
xclamp1 c1 c1 vb vss sg13_hv_nmos w=10u l=1u $ wide, so its VGS stays near threshold at the 10 uA it may carry
xclamp2 c2 c2 vb vss sg13_hv_nmos w=10u l=1u $ as xclamp1

* power-up hold
* While hold is high the cascode gate, and with it the start-up, is off, so the core waits for
* a settled bias. The collectors are tied low as well, so that no node of the core floats.
xholdcg icore hold vss vss sg13_hv_nmos w=1u l=1u $ takes the whole icore
xholdc1 c1 hold vss vss sg13_hv_nmos w=1u l=1u
xholdc2 c2 hold vss vss sg13_hv_nmos w=1u l=1u $ matched to xholdc1

* divider, VB = 0.8635 VREF, taps at node A's value at 15 C and 70 C
xrd1 vref vb vss rppd w=0.5u l=96.84u          $ 49.1 kOhm
xrd2 vb vt2 vss rppd w=0.5u l=408.7u          $ 206.9 kOhm
xrd3 vt2 vt1 vss rppd w=0.5u l=32.87u          $ 16.8 kOhm
xrd4 vt1 vss vss rppd w=0.5u l=172.1u          $ 87.2 kOhm
xcvt1 vt1 vss cap_cmim w=20u l=20u             $ filters the PWL pair kick
xcvt2 vt2 vss cap_cmim w=20u l=20u             $ filters the PWL pair kick

.ends bgcore
