* VDDA up first, VDDD ramps from 20 us to 30 us, RST_N tied to VDDD, clock running
* The FSM registers are loaded at 26 us (VDDD at 0.72 V, above the logic threshold and
* below the analog_ok threshold) with the state in the deck's model line.
.include ../../inc/fsm_cells.inc
.include top.inc

vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd_src 0 pwl(0 0 20u 0 30u {vddd})
rvddd vddd_src vddd 1
rrst vddd rst_n 1k
vclk clk_src 0 pulse(0 {vddd} 0.2u 5n 5n 245n 500n)
rclk clk_src clk 1k

.save v(vddd) v(xdut.aok) v(xdut.cal)
.tran 5n {t_end} 0 20n

* READY and cal while VDDD is below the analog_ok threshold
.meas tran ready_max_v max v(ready) from=26.01u to=28u
.meas tran cal_max_v max v(xdut.cal) from=26.01u to=28u
.meas tran t_aok when v(xdut.aok)={vddd/2} rise=1
.meas tran aok_us param='t_aok*1e6'
.meas tran vddd_at_aok find v(vddd) when v(xdut.aok)={vddd/2} rise=1
.include result.inc
