cal: whole reference from a 1 us supply ramp with a 2 MHz clock, offset after calibration
.include inc/fsm.inc
.include inc/faitrim.inc
.include inc/codes.inc
.include inc/vos_inject.inc
.param vos_inject=0

* supplies and pins
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd_src 0 pwl(0 0 1u {vddd})
rvddd vddd_src vddd 1
vclk clk_src 0 pulse(0 {vddd} 0.2u 5n 5n 245n 500n)
rclk clk_src clk 1k
xclkwire clk 0 cparasitic c=10f
* RST_N is held low until VDDA has settled, as the port table asks
vrst rst_src 0 pwl(0 0 2u 0 2.005u {vddd})
rrst rst_src rst_n 1k

xdut vdda vddd 0 vref clk rst_n ready
+ k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k1_0 k1_1 k1_2 k1_3 k1_4 k2_0 k2_1 k2_2 k2_3 k2_4
+ faitrim
cload vref 0 5p

.save v(vref) v(ready) v(xdut.xanalog.cp) v(xdut.xanalog.cn)
+ v(xdut.dac_0) v(xdut.dac_1) v(xdut.dac_2) v(xdut.dac_3) v(xdut.dac_4) v(xdut.dac_5)
.tran 5n 25u 0 20n

* offset before the search (mid code, loop closed) and after calibration
.meas tran vdiff_pre avg par('v(xdut.xanalog.cp)-v(xdut.xanalog.cn)') from=5u to=6u
.meas tran vdiff_post avg par('v(xdut.xanalog.cp)-v(xdut.xanalog.cn)') from=23u to=25u
.meas tran vos_pre_mv param='vdiff_pre*1e3'
.meas tran vos_signed_mv param='vdiff_post*1e3'
.meas tran vos_mv param='abs(vdiff_post)*1e3'
.meas tran t_ready_us when v(ready)={vddd/2} rise=1
.meas tran ready_us param='t_ready_us*1e6'
.meas tran d0 find v(xdut.dac_0) at=24u
.meas tran d1 find v(xdut.dac_1) at=24u
.meas tran d2 find v(xdut.dac_2) at=24u
.meas tran d3 find v(xdut.dac_3) at=24u
.meas tran d4 find v(xdut.dac_4) at=24u
.meas tran d5 find v(xdut.dac_5) at=24u
.meas tran code param='(d0>vddd/2)+2*(d1>vddd/2)+4*(d2>vddd/2)+8*(d3>vddd/2)+16*(d4>vddd/2)+32*(d5>vddd/2)'
.meas tran vref_v find v(vref) at=24u
.end
