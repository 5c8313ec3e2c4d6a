* READY, final code, residual offset and VREF, all over the last 2 us before t_end
.save v(vref) v(ready) v(xdut.xanalog.cp) v(xdut.xanalog.cn)
+ v(xdut.dac_0) v(xdut.dac_1) v(xdut.dac_2) v(xdut.dac_3) v(xdut.dac_4) v(xdut.dac_5)

.meas tran t_ready when v(ready)={vddd/2} rise=1
.meas tran ready_us param='t_ready*1e6'
.meas tran ready_lead_us param='(t_end-2u-t_ready)*1e6'
.meas tran vdiff_post avg par('v(xdut.xanalog.cp)-v(xdut.xanalog.cn)') from={t_end-2u} to={t_end}
.meas tran vos_signed_mv param='vdiff_post*1e3'
.meas tran vos_mv param='abs(vdiff_post)*1e3'
.meas tran d0 find v(xdut.dac_0) at={t_end-1u}
.meas tran d1 find v(xdut.dac_1) at={t_end-1u}
.meas tran d2 find v(xdut.dac_2) at={t_end-1u}
.meas tran d3 find v(xdut.dac_3) at={t_end-1u}
.meas tran d4 find v(xdut.dac_4) at={t_end-1u}
.meas tran d5 find v(xdut.dac_5) at={t_end-1u}
.meas tran code param='(d0>vddd/2)+2*(d1>vddd/2)+4*(d2>vddd/2)+8*(d3>vddd/2)+16*(d4>vddd/2)+32*(d5>vddd/2)'
.meas tran vref_v avg v(vref) from={t_end-2u} to={t_end}
