faitrim amplifier input offset at mid code, amplifier alone in a follower loop
.include inc/analog.inc

* supply and bias stand-ins
* Everything ramps up from 0 V, and the offset is read once the loop has settled. The ladder's
* series devices run at a few nA, and a DC operating point of them needs gmin stepping.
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

* trim code 32, half low
vd0 d0source 0 0
rd0 d0source d_0 1k
vd1 d1source 0 0
rd1 d1source d_1 1k
vd2 d2source 0 0
rd2 d2source d_2 1k
vd3 d3source 0 0
rd3 d3source d_3 1k
vd4 d4source 0 0
rd4 d4source d_4 1k
vd5 d5source 0 pwl(0 0 {ramp} {vdd})
rd5 d5source d_5 1k
vhalf halfsource 0 0
rhalf halfsource half 1k
vdb0 db0source 0 pwl(0 0 {ramp} {vdd})
rdb0 db0source db_0 1k
vdb1 db1source 0 pwl(0 0 {ramp} {vdd})
rdb1 db1source db_1 1k
vdb2 db2source 0 pwl(0 0 {ramp} {vdd})
rdb2 db2source db_2 1k
vdb3 db3source 0 pwl(0 0 {ramp} {vdd})
rdb3 db3source db_3 1k
vdb4 db4source 0 pwl(0 0 {ramp} {vdd})
rdb4 db4source db_4 1k
vdb5 db5source 0 0
rdb5 db5source db_5 1k
vhalfb halfbsource 0 pwl(0 0 {ramp} {vdd})
rhalfb halfbsource halfb 1k

xota vdda 0 cp cn vref y x m iota iflat cal calb d_0 d_1 d_2 d_3 d_4 d_5 half db_0 db_1 db_2 db_3 db_4 db_5 halfb ota

.control
save cp cn vref
tran 50n 60u
let vdiff = v(cp) - v(cn)
meas tran vos_settled avg vdiff from=50u to=60u
meas tran vos_drift avg vdiff from=40u to=45u
let vos_raw_mv = 1000*vos_settled
let vos_drift_uv = 1e6*abs(vos_settled - vos_drift)
print vos_raw_mv vos_drift_uv
.endc
.end
