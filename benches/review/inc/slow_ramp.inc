* VDDA ramp to vdda_end in 100 us, VDDD up in 1 us, 2 MHz clock from the start
.include ../../inc/fsm.inc
.include top.inc

vdda vdda 0 pwl(0 0 100u {vdda_end})
vddd vddd_src 0 pwl(0 0 1u {vddd})
rvddd vddd_src vddd 1
vclk clk_src 0 pulse(0 {vddd} 0.2u 5n 5n 245n 500n)
rclk clk_src clk 1k
rrst rst_src rst_n 1k

.save v(xdut.aok)
.tran 5n {t_end} 0 20n
.include result.inc
.meas tran t_aok when v(xdut.aok)={vddd/2} rise=1
.meas tran aok_us param='t_aok*1e6'
.meas tran vdda_at_aok find v(vdda) when v(xdut.aok)={vddd/2} rise=1
