review vddd_first: VDDD up from the start, VDDA ramps from 20 us to 21 us, RST_N tied to VDDD, clock running
.param vos_inject=0 t_end=55u
.include ../inc/fsm.inc
.include inc/top.inc

vdda vdda 0 pwl(0 0 20u 0 21u {vdd})
vddd vddd_src 0 pwl(0 0 1u {vddd})
rvddd vddd_src vddd 1
rrst vddd rst_n 1k
vclk clk_src 0 pulse(0 {vddd} 0.2u 5n 5n 245n 500n)
rclk clk_src clk 1k

.save v(xdut.aok) v(xdut.cal)
.tran 5n {t_end} 0 20n

* the FSM must hold reset until VDDA is up
.meas tran ready_max_v max v(ready) from=1u to=21u
.meas tran cal_max_v max v(xdut.cal) from=1u to=21u
.meas tran t_aok when v(xdut.aok)={vddd/2} rise=1
.meas tran aok_us param='t_aok*1e6'
.include inc/result.inc
.end
