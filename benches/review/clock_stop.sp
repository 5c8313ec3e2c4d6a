review clock_stop: the calibration clock stops during the search and never comes back
.param vos_inject=0
.include ../inc/fsm.inc
.include inc/top.inc

* supplies and RST_N as in the calibration bench
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd_src 0 pwl(0 0 1u {vddd})
rvddd vddd_src vddd 1
vrst rst_src 0 pwl(0 0 2u 0 2.005u {vddd})
rrst rst_src rst_n 1k

* 31 clock pulses, the last rising edge at 15.2 us in the third bit of the search
vclk clk_src 0 pulse(0 {vddd} 0.2u 5n 5n 245n 500n 31)
rclk clk_src clk 1k

.save v(vref) v(ready) v(xdut.trip) v(xdut.cal) v(xdut.xanalog.calg)
.tran 5n 34u 0 20n

.meas tran cal_at_stop find v(xdut.cal) at=15.5u
.meas tran t_trip when v(xdut.trip)={vddd/2} rise=1
.meas tran trip_us param='t_trip*1e6'
.meas tran gated_cal_v find v(xdut.xanalog.calg) at=33u
.meas tran ready_max_v max v(ready) from=2u to=34u
.meas tran vref_v avg v(vref) from=29u to=34u
.meas tran vref_min_v min v(vref) from=12u to=34u
.meas tran vref_max_v max v(vref) from=12u to=34u
.end
