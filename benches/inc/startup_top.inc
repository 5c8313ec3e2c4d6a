* whole reference from a 0 V supply, calibration clock idle, RST_N high from the start, for the
* startup bench (faitrim/startup.py), which includes the IP and the code pins before it and sets
* .param ramp

* both supplies ramp together and RST_N follows VDDD
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd_src 0 pwl(0 0 {ramp} {vddd})
rvddd vddd_src vddd 1
rrst vddd rst_n 1k
rclk clk 0 1k
xclkwire clk 0 cparasitic c=10f

xdut vdda vddd 0 vref clk rst_n ready
+ k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k1_0 k1_1 k1_2 k1_3 k1_4 k2_0 k2_1 k2_2 k2_3 k2_4
+ faitrim
cload vref 0 5p

.save v(vref) v(ready) v(xdut.xanalog.xcore.c1) v(xdut.xanalog.xcore.e) v(xdut.xanalog.xcore.c2) v(xdut.xanalog.xcore.e2)
.tran 20n {ramp+40u} 0 50n
.meas tran vref_v avg v(vref) from={ramp+35u} to={ramp+40u}
* READY must stay low with the clock idle. A find at the stop time fell outside the run by rounding
* and printed no value with the 1 us ramp, so the highest level once the supplies are up is read instead.
.meas tran ready_max_v max v(ready) from={ramp} to={ramp+39u}

* power-up order: VREF overshoot and the npn pair's collector-emitter voltage from the first step
.meas tran vref_peak_v max v(vref) from=0 to={ramp+40u}
.meas tran vce_q1_max_v max par('v(xdut.xanalog.xcore.c1)-v(xdut.xanalog.xcore.e)') from=0 to={ramp+40u}
.meas tran vce_q2_max_v max par('v(xdut.xanalog.xcore.c2)-v(xdut.xanalog.xcore.e2)') from=0 to={ramp+40u}
.meas tran vce_max_v param='max(vce_q1_max_v, vce_q2_max_v)'
