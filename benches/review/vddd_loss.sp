review vddd_loss: VDDD is lost in the middle of the search with VDDA up, clock running, 5 mV injected; the VDDA side should go back to the reset state (loop closed, DAC mid code) as soon as analog_ok falls
.param vos_inject=5m t_end=30u
.include ../inc/fsm.inc
.include inc/top.inc

* both supplies up in 1 us, RST_N tied to VDDD, VDDD falls to 0 V from 12 us to 13 us and stays off
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd_src 0 pwl(0 0 1u {vddd} 12u {vddd} 13u 0)
rvddd vddd_src vddd 1
rrst vddd rst_n 1k
vclk clk_src 0 pulse(0 {vddd} 0.2u 5n 5n 245n 500n)
rclk clk_src clk 1k

.save v(vref) v(vddd) v(xdut.cal) v(xdut.xanalog.analog_ok) v(xdut.xanalog.cala) v(xdut.xanalog.calg)
+ v(xdut.xanalog.da_0) v(xdut.xanalog.da_1) v(xdut.xanalog.da_2) v(xdut.xanalog.da_3)
+ v(xdut.xanalog.da_4) v(xdut.xanalog.da_5)
.tran 5n {t_end} 0 20n

* the search must be running when VDDD goes
.meas tran cal_at_loss_v find v(xdut.cal) at=11.9u
.meas tran t_aok_low when v(xdut.xanalog.analog_ok)={vdd/2} fall=1
.meas tran aok_low_us param='t_aok_low*1e6'
.meas tran vddd_at_aok_low find v(vddd) when v(xdut.xanalog.analog_ok)={vdd/2} fall=1
* the watchdog closes the loop once the latch clock has stopped
.meas tran t_loop_closed when v(xdut.xanalog.calg)={vdd/2} fall=1 td=12u
.meas tran loop_closed_after_loss_us param='(t_loop_closed-12u)*1e6'
* the VDDA-side calibration pin, from 14 us (1 us after VDDD is gone) to the end
.meas tran cala_max_v max v(xdut.xanalog.cala) from=14u to={t_end}
.meas tran calg_max_v max v(xdut.xanalog.calg) from=14u to={t_end}
* DAC code on the VDDA side at 14 us and at the end
.meas tran a0 find v(xdut.xanalog.da_0) at=14u
.meas tran a1 find v(xdut.xanalog.da_1) at=14u
.meas tran a2 find v(xdut.xanalog.da_2) at=14u
.meas tran a3 find v(xdut.xanalog.da_3) at=14u
.meas tran a4 find v(xdut.xanalog.da_4) at=14u
.meas tran a5 find v(xdut.xanalog.da_5) at=14u
.meas tran code_after_loss param='(a0>vdd/2)+2*(a1>vdd/2)+4*(a2>vdd/2)+8*(a3>vdd/2)+16*(a4>vdd/2)+32*(a5>vdd/2)'
.meas tran e0 find v(xdut.xanalog.da_0) at={t_end-0.1u}
.meas tran e1 find v(xdut.xanalog.da_1) at={t_end-0.1u}
.meas tran e2 find v(xdut.xanalog.da_2) at={t_end-0.1u}
.meas tran e3 find v(xdut.xanalog.da_3) at={t_end-0.1u}
.meas tran e4 find v(xdut.xanalog.da_4) at={t_end-0.1u}
.meas tran e5 find v(xdut.xanalog.da_5) at={t_end-0.1u}
.meas tran code_end param='(e0>vdd/2)+2*(e1>vdd/2)+4*(e2>vdd/2)+8*(e3>vdd/2)+16*(e4>vdd/2)+32*(e5>vdd/2)'
.meas tran vref_v avg v(vref) from={t_end-2u} to={t_end}
.end
