* start-up from 0 V with an injected offset, clock idle and RST_N following VDDD
.include ../../inc/fsm.inc
.include top.inc

vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd_src 0 pwl(0 0 {ramp} {vddd})
rvddd vddd_src vddd 1
rrst vddd rst_n 1k
rclk clk 0 1k

.save v(vref) v(ready)
.tran 20n {ramp+40u} 0 50n
.include startup_meas.inc
.meas tran ready_max_v max v(ready) from={ramp} to={ramp+40u}
