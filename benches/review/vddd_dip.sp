review vddd_dip: VDDD dips to 0.7 V for 2 us after calibration with VDDA up, and the FSM wakes up in DONE with code 45
.param vos_inject=0 t_end=63u
.include ../inc/fsm_cells.inc
.include inc/top.inc
.model fsm_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/faitrim_cal.vvp" "+fsm_state=914407427" "+fsm_wake_ns=28000"]

* VDDA and VDDD up in 1 us, the dip from 26 us to 30 us, RST_N tied to VDDD, clock running
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd_src 0 pwl(0 0 1u {vddd} 26u {vddd} 27u 0.7 29u 0.7 30u {vddd})
rvddd vddd_src vddd 1
rrst vddd rst_n 1k
vclk clk_src 0 pulse(0 {vddd} 0.2u 5n 5n 245n 500n)
rclk clk_src clk 1k

.save v(vddd) v(xdut.aok) v(xdut.cal)
.tran 5n {t_end} 0 20n

* analog_ok must fall in the dip and hold the FSM in reset
.meas tran t_aok_low when v(xdut.aok)={vddd/2} fall=1
.meas tran aok_low_us param='t_aok_low*1e6'
.meas tran vddd_at_aok_low find v(vddd) when v(xdut.aok)={vddd/2} fall=1
.meas tran ready_max_v max v(ready) from=28.01u to=29u
.meas tran cal_max_v max v(xdut.cal) from=28.01u to=29u
.meas tran t_aok when v(xdut.aok)={vddd/2} rise=1 td=27u
.meas tran aok_us param='t_aok*1e6'
.meas tran vddd_at_aok find v(vddd) when v(xdut.aok)={vddd/2} rise=1 td=27u

* the search runs again once VDDD is back
.meas tran t_ready_again when v(ready)={vddd/2} rise=1 td=30u
.meas tran ready_again_us param='t_ready_again*1e6'
.include inc/result.inc
.end
