* start-up from 0 V with the trim DAC held at one end by the testbench, loop closed
.include ../../inc/analog.inc
.include ../../inc/codes.inc

vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd_src 0 pwl(0 0 {ramp} {vddd})
rvddd vddd_src vddd 1

* calibration pins as the idle FSM leaves them, DAC pins from a follower of VDDD
rcal cal 0 1k
req eq 0 1k
rlclk lclk 0 1k
rhalf half 0 1k
edac dac_level 0 vddd 0 {dac_high}
rdac0 dac_level dac_0 1k
rdac1 dac_level dac_1 1k
rdac2 dac_level dac_2 1k
rdac3 dac_level dac_3 1k
rdac4 dac_level dac_4 1k
rdac5 dac_level dac_5 1k
xcompwire comp 0 cparasitic c=10f
xtripwire trip 0 cparasitic c=10f
xaokwire aok 0 cparasitic c=10f

xanalog vdda vddd 0 vref vref
+ k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k1_0 k1_1 k1_2 k1_3 k1_4 k2_0 k2_1 k2_2 k2_3 k2_4
+ cal eq lclk half dac_0 dac_1 dac_2 dac_3 dac_4 dac_5 comp trip aok faitrim_analog
cload vref 0 5p

.save v(vref) v(xanalog.cp) v(xanalog.cn)
* A 50 ns step limit stopped the code 0 run over the 100 us ramp at 53.5 us with a timestep too small
* at the core's c2, so the step is held to 20 ns.
.tran 20n {ramp+40u} 0 20n
.include startup_meas.inc
.meas tran vdiff avg par('v(xanalog.cp)-v(xanalog.cn)') from={ramp+35u} to={ramp+40u}
.meas tran vos_mv param='vdiff*1e3'
