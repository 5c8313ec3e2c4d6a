* VDDA to VDDD level shifter, out low while VDDA is absent

.subckt lsdn vdda vddd vss in out

* input inverter
* The input swings to VDDA, so only thick-oxide gates may see it. The two
* VDDA-gated devices force mid high, so out low, while VDDA is down and in floats.
xinn mid in foot vss sg13_hv_nmos w=0.6u l=0.45u $ in at VDDA gives a strong pull-down
xfootn foot vdda vss vss sg13_hv_nmos w=0.6u l=0.45u $ opens the pull-down while VDDA is absent
xinp mid in vddd vddd sg13_hv_pmos w=2u l=0.4u $ only 1.08 V of gate drive, so wide
xholdp mid vdda vddd vddd sg13_hv_pmos w=0.3u l=0.4u $ off with VDDA up, holds mid high without it

* output inverter
xoutn out mid vss vss sg13_hv_nmos w=0.6u l=0.45u $ thick oxide leaks far less than core devices when hot
xoutp out mid vddd vddd sg13_hv_pmos w=1.2u l=0.4u $ twice the NMOS, drives one logic input

.ends lsdn
