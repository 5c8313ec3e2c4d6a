faitrim trim DAC span, amplifier alone in a follower loop
.include inc/analog.inc

* supply and bias stand-ins
* Everything ramps up from 0 V, and the code then steps from 0 to 32 to 63 every 60 us. Each
* offset is read once the loop has settled, because a DC operating point of the ladder's series
* devices at a few nA needs gmin stepping.
.param ramp=5u
vsupply vdda 0 pwl(0 0 {ramp} {vdd})
* These two sources stand in for the bias block: iota is PTAT, iflat is flat.
biota vdda iota i=1u*(temper+273.15)/300.15*min(time/ramp, 1)
biflat vdda iflat i=1u*min(time/ramp, 1)

* loop fixture
* cp sits at VDDA - 0.6 V and cn follows VREF through a 1.8 V level shift, so the loop nulls cp - cn.
vcp cpsource 0 pwl(0 0 {ramp} {vdd-0.6})
rcp cpsource cp 1k
vshift cnsource vref pwl(0 0 {ramp} {vdd-1.8})
rcn cnsource cn 1k
rdivider vref 0 600k
cload vref 0 5p

* calibration pins, loop closed
vcal calsource 0 0
rcal calsource cal 1k
vcalb calbsource 0 pwl(0 0 {ramp} {vdd})
rcalb calbsource calb 1k

* trim code 0 until 60 us, 32 until 120 us, then 63, half low
vd0 d0source 0 pwl(0 0 120u 0 120.05u {vdd})
rd0 d0source d_0 1k
vd1 d1source 0 pwl(0 0 120u 0 120.05u {vdd})
rd1 d1source d_1 1k
vd2 d2source 0 pwl(0 0 120u 0 120.05u {vdd})
rd2 d2source d_2 1k
vd3 d3source 0 pwl(0 0 120u 0 120.05u {vdd})
rd3 d3source d_3 1k
vd4 d4source 0 pwl(0 0 120u 0 120.05u {vdd})
rd4 d4source d_4 1k
vd5 d5source 0 pwl(0 0 60u 0 60.05u {vdd})
rd5 d5source d_5 1k
vhalf halfsource 0 0
rhalf halfsource half 1k
vdb0 db0source 0 pwl(0 0 {ramp} {vdd} 120u {vdd} 120.05u 0)
rdb0 db0source db_0 1k
vdb1 db1source 0 pwl(0 0 {ramp} {vdd} 120u {vdd} 120.05u 0)
rdb1 db1source db_1 1k
vdb2 db2source 0 pwl(0 0 {ramp} {vdd} 120u {vdd} 120.05u 0)
rdb2 db2source db_2 1k
vdb3 db3source 0 pwl(0 0 {ramp} {vdd} 120u {vdd} 120.05u 0)
rdb3 db3source db_3 1k
vdb4 db4source 0 pwl(0 0 {ramp} {vdd} 120u {vdd} 120.05u 0)
rdb4 db4source db_4 1k
vdb5 db5source 0 pwl(0 0 {ramp} {vdd} 60u {vdd} 60.05u 0)
rdb5 db5source db_5 1k
vhalfb halfbsource 0 pwl(0 0 {ramp} {vdd})
rhalfb halfbsource halfb 1k

xota vdda 0 cp cn vref y x m iota iflat cal calb d_0 d_1 d_2 d_3 d_4 d_5 half db_0 db_1 db_2 db_3 db_4 db_5 halfb ota

.control
save cp cn vref
tran 50n 180u
let vdiff = v(cp) - v(cn)
meas tran vos_code0 avg vdiff from=50u to=60u
meas tran vos_code32 avg vdiff from=110u to=120u
meas tran vos_code63 avg vdiff from=170u to=180u
meas tran early0 avg vdiff from=40u to=45u
meas tran early32 avg vdiff from=100u to=105u
meas tran early63 avg vdiff from=160u to=165u

let span_low_mv = 1000*(vos_code0 - vos_code32)
let span_high_mv = 1000*(vos_code32 - vos_code63)
let lsb_mv = 1000*(vos_code0 - vos_code63)/63
let vos_mid_mv = 1000*vos_code32
let drift_uv = 1e6*abs(vos_code0 - early0)
let drift32 = 1e6*abs(vos_code32 - early32)
let drift63 = 1e6*abs(vos_code63 - early63)
if drift32 > drift_uv
  let drift_uv = drift32
end
if drift63 > drift_uv
  let drift_uv = drift63
end
print span_low_mv span_high_mv lsb_mv vos_mid_mv drift_uv
.endc
.end
