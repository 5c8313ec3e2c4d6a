review cal_reference: uninterrupted calibration from a 1 us supply ramp, the reference for the code of the other runs
.param vos_inject=0 t_end=37u
.include ../inc/fsm.inc
.include inc/top.inc

vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd_src 0 pwl(0 0 1u {vddd})
rvddd vddd_src vddd 1
vrst rst_src 0 pwl(0 0 2u 0 2.005u {vddd})
rrst rst_src rst_n 1k
vclk clk_src 0 pulse(0 {vddd} 0.2u 5n 5n 245n 500n)
rclk clk_src clk 1k

.save v(xdut.cal) v(xdut.aok)
.tran 5n {t_end} 0 20n

.meas tran t_aok when v(xdut.aok)={vddd/2} rise=1
.meas tran aok_us param='t_aok*1e6'
.meas tran t_search when v(xdut.cal)={vddd/2} rise=1
.meas tran search_us param='t_search*1e6'
.include inc/result.inc
.end
