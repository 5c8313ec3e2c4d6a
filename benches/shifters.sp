faitrim level shifters: delay, static current and unpowered states

.param vdd=3.3 vddd=1.2
.param tedge=2n

* drivers and loads
vdriveda drivea 0 {vdd}
vdrivedd drived 0 {vddd}

* up-shifter under test
vupa upa 0 {vdd}
vupd upd 0 {vddd}
vupstim upstim 0 pwl(0 0 100n 0 {100n+tedge} {vddd} 500n {vddd} {500n+tedge} 0)
xupdrv1 upmid upstim 0 0 sg13_lv_nmos w=0.42u l=0.13u $ core inverter pair as the driver
xupdrv2 upmid upstim drived drived sg13_lv_pmos w=0.84u l=0.13u
xupdrv3 upin upmid 0 0 sg13_lv_nmos w=0.42u l=0.13u
xupdrv4 upin upmid drived drived sg13_lv_pmos w=0.84u l=0.13u
xup upa upd 0 upin upout upoutb lsup
xupload1 upout 0 cparasitic C=30f $ wire and a few switch gates
xupload2 upoutb 0 cparasitic C=30f

* down-shifter under test
vdna dna 0 {vdd}
vdnd dnd 0 {vddd}
vdnstim dnstim 0 pwl(0 0 100n 0 {100n+tedge} {vdd} 500n {vdd} {500n+tedge} 0)
xdndrv1 dnmid dnstim 0 0 sg13_hv_nmos w=0.6u l=0.45u $ VDDA inverter pair as the driver
xdndrv2 dnmid dnstim drivea drivea sg13_hv_pmos w=1.2u l=0.4u
xdndrv3 dnin dnmid 0 0 sg13_hv_nmos w=0.6u l=0.45u
xdndrv4 dnin dnmid drivea drivea sg13_hv_pmos w=1.2u l=0.4u
xdn dna dnd 0 dnin dnout lsdn
xdnload1 dnout 0 cparasitic C=5f $ wire to the logic
xdnload2 dnnext dnout 0 0 sg13_lv_nmos w=0.42u l=0.13u $ one logic input
xdnload3 dnnext dnout drived drived sg13_lv_pmos w=0.84u l=0.13u

* up-shifters with VDDD absent while VDDA ramps
vrampfast rampfast 0 pwl(0 0 10n 0 1.01u {vdd})
vrampslow rampslow 0 pwl(0 0 10n 0 100.01u {vdd})
vnovddd novddd 0 0
xupfast rampfast novddd 0 fastin fastout fastoutb lsup
rfastin fastin 0 100k $ unpowered driver
xfastload1 fastout 0 cparasitic C=30f
xfastload2 fastoutb 0 cparasitic C=30f
xupslow rampslow floatd 0 slowin slowout slowoutb lsup
rslowd floatd 0 1g $ VDDD left floating
rslowin slowin 0 1g
xslowload1 slowout 0 cparasitic C=30f
xslowload2 slowoutb 0 cparasitic C=30f

* gated up-shifter, input held high, en falls at 600 ns
vga ga 0 {vdd}
vgd gd 0 {vddd}
vgen gen 0 pwl(0 {vdd} 600n {vdd} {600n+tedge} 0)
xupg ga gd 0 gd gout goutb gen lsupg
xgload1 gout 0 cparasitic C=30f
xgload2 goutb 0 cparasitic C=30f

* down-shifter with VDDA absent
xdnoff 0 drived 0 offin offout lsdn
roffin offin 0 1g $ input left floating
xoffload offout 0 cparasitic C=5f

.tran 5n 110u

.meas tran t_up_rise trig v(upin) val={vddd/2} rise=1 targ v(upout) val={vdd/2} rise=1
.meas tran t_up_fall trig v(upin) val={vddd/2} fall=1 targ v(upout) val={vdd/2} fall=1
.meas tran t_upb_rise trig v(upin) val={vddd/2} fall=1 targ v(upoutb) val={vdd/2} rise=1
.meas tran t_upb_fall trig v(upin) val={vddd/2} rise=1 targ v(upoutb) val={vdd/2} fall=1
.meas tran t_dn_rise trig v(dnin) val={vdd/2} rise=1 targ v(dnout) val={vddd/2} rise=1
.meas tran t_dn_fall trig v(dnin) val={vdd/2} fall=1 targ v(dnout) val={vddd/2} fall=1
.meas tran lsup_rise_ns param='t_up_rise*1e9'
.meas tran lsup_fall_ns param='t_up_fall*1e9'
.meas tran lsup_outb_rise_ns param='t_upb_rise*1e9'
.meas tran lsup_outb_fall_ns param='t_upb_fall*1e9'
.meas tran lsdn_rise_ns param='t_dn_rise*1e9'
.meas tran lsdn_fall_ns param='t_dn_fall*1e9'

.meas tran lsup_high_v find v(upout) at=450n
.meas tran lsup_low_v find v(upout) at=950n
.meas tran lsdn_high_v find v(dnout) at=450n
.meas tran lsdn_low_v find v(dnout) at=950n

* static current with the input high, then low
.meas tran up_a_high avg i(vupa) from=300n to=480n
.meas tran up_d_high avg i(vupd) from=300n to=480n
.meas tran up_a_low avg i(vupa) from=800n to=1.08u
.meas tran up_d_low avg i(vupd) from=800n to=1.08u
.meas tran dn_a_high avg i(vdna) from=300n to=480n
.meas tran dn_d_high avg i(vdnd) from=300n to=480n
.meas tran dn_a_low avg i(vdna) from=800n to=1.08u
.meas tran dn_d_low avg i(vdnd) from=800n to=1.08u
.meas tran lsup_static_high_na param='(abs(up_a_high)+abs(up_d_high))*1e9'
.meas tran lsup_static_low_na param='(abs(up_a_low)+abs(up_d_low))*1e9'
.meas tran lsdn_static_high_na param='(abs(dn_a_high)+abs(dn_d_high))*1e9'
.meas tran lsdn_static_low_na param='(abs(dn_a_low)+abs(dn_d_low))*1e9'

* unpowered states
.meas tran lsup_out_novddd_v find v(fastout) at=5u
.meas tran lsup_outb_novddd_v find v(fastoutb) at=5u
.meas tran lsup_out_vfloat_v find v(slowout) at=109u
.meas tran lsup_outb_vfloat_v find v(slowoutb) at=109u
.meas tran lsdn_out_novdda_v find v(offout) at=109u

* gate
.meas tran lsupg_open_v find v(gout) at=500n
.meas tran lsupg_gated_v find v(gout) at=1u
.meas tran lsupg_gatedb_v find v(goutb) at=1u
.meas tran t_gate trig v(gen) val={vdd/2} fall=1 targ v(gout) val={vdd/2} fall=1
.meas tran lsupg_gate_ns param='t_gate*1e9'

.end
