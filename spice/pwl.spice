* Piecewise-linear cell: degenerated PMOS pair, rectifier and PMOS output mirror into node A
.subckt pwl vdda vss vg pc a vt itail ks_0 ks_1 ks_2 ks_3 ks_4 ksb_0 ksb_1 ksb_2 ksb_3 ksb_4 rfix=75k rlsb=9.68k

* pair, node A against the threshold vt
xmpa da a sa sa sg13_hv_pmos w=20u l=2u       $ 2 uA a side, weak inversion, own well
xmpb x vt sb sb sg13_hv_pmos w=20u l=2u       $ matched to xmpa

* degeneration, rfix plus up to 31 steps of rlsb a side
* Each instance sets rfix and rlsb so that its code range sits on what the dice need: cell 1 runs
* from 75 to 375.1 kOhm in 9.68k steps and cell 2, which needs the gentler slopes, from 122.3 to
* 501.7 kOhm in 12.24k steps. Segments are in while their bit is low, so a higher code gives a
* steeper slope.
* The segments sit at 1.0 to 1.5 V, so with its gate on vg the NMOS of a switch barely conducts
* and the PMOS, its gate at VSS, carries the current. A 2u/10u switch puts 2.5 to 3.4 kOhm across
* a shorted 9.68k LSB segment, a third of it (DC op, tt, 125 and -40 C), so the three low bits are
* widened with 1/r, as in the K0 string, to 4 to 6 % of r; bits 3 and 4 keep 2u/10u, whose
* segments are longer still (1.3 % of r on bit 4 at 125 C).
xrha sa ha0 vss rppd w=0.5u l={(rfix - 148)*0.506e-6/256}  $ fixed part, heads as in trimres
xkha0 ha0 ha1 ksb_0 ks_0 vg vss trimres r={rlsb} rw=0.5u wn=16u wp=80u  $ LSB, in while ks_0 is low
xkha1 ha1 ha2 ksb_1 ks_1 vg vss trimres r={2*rlsb} rw=0.5u wn=8u wp=40u  $ half the LSB's switch, 1/r
xkha2 ha2 ha3 ksb_2 ks_2 vg vss trimres r={4*rlsb} rw=0.5u wn=4u wp=20u  $ a quarter, 1/r
xkha3 ha3 ha4 ksb_3 ks_3 vg vss trimres r={8*rlsb} rw=0.5u wn=2u wp=10u  $ 2u/10u kept, twice bit 2's r
xkha4 ha4 itail ksb_4 ks_4 vg vss trimres r={16*rlsb} rw=0.5u wn=2u wp=10u  $ 2u/10u kept, 1.3 % of r at 125 C
xrhb sb hb0 vss rppd w=0.5u l={(rfix - 148)*0.506e-6/256}  $ matched to xrha
xkhb0 hb0 hb1 ksb_0 ks_0 vg vss trimres r={rlsb} rw=0.5u wn=16u wp=80u  $ LSB, in while ks_0 is low
xkhb1 hb1 hb2 ksb_1 ks_1 vg vss trimres r={2*rlsb} rw=0.5u wn=8u wp=40u  $ half the LSB's switch, 1/r
xkhb2 hb2 hb3 ksb_2 ks_2 vg vss trimres r={4*rlsb} rw=0.5u wn=4u wp=20u  $ a quarter, 1/r
xkhb3 hb3 hb4 ksb_3 ks_3 vg vss trimres r={8*rlsb} rw=0.5u wn=2u wp=10u  $ 2u/10u kept, twice bit 2's r
xkhb4 hb4 itail ksb_4 ks_4 vg vss trimres r={16*rlsb} rw=0.5u wn=2u wp=10u  $ 2u/10u kept, 1.3 % of r at 125 C

* rectifier, the excess of the vt branch over the A branch leaves x through xmn3
* The knee sits where the vt branch overtakes the copy of the A branch, so a mismatch of xmn1
* and xmn2 moves it by its current over the degenerated pair's 3 uS or so. At 8u/4u the knee's
* sigma was 11 mV, about 11 K of knee temperature, and 16u/8u gives 5 mV.
xmn1 da da vss vss sg13_hv_nmos w=16u l=8u    $ A branch, 2 uA, sized for matching
xmn2 x da vss vss sg13_hv_nmos w=16u l=8u     $ copy of the A branch sinks from x
xmn3 x x vss vss sg13_hv_nmos w=28u l=4u ng=7 $ 7 units take the excess
xmn4 n4 x vss vss sg13_hv_nmos w=4u l=4u      $ 1 unit, scales the excess by 1/7
xmn4c pd vg n4 vss sg13_hv_nmos w=4u l=1u     $ cascode on the quiet rail, holds xmn4's drain off VDDA

* output, turned round so that it sources into node A
* Both sides are cascoded from the bias block's cascode line. Plain, the mirror's output
* resistance let VREF move by 112 uV from 2.7 to 3.6 V at 125 C, where both cells conduct.
xmp1 o1 pd vdda vdda sg13_hv_pmos w=4u l=4u   $ diode through its cascode
xmp1c pd pc o1 vdda sg13_hv_pmos w=4u l=1u    $ cascode, about 0.2 V across xmp1
xmp2 o2 pd vdda vdda sg13_hv_pmos w=4u l=4u   $ sources the scaled excess into A
xmp2c a pc o2 vdda sg13_hv_pmos w=4u l=1u     $ cascode, as xmp1c

.ends pwl
