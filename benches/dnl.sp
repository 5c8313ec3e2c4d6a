faitrim trim DAC linearity over all 64 codes, amplifier alone in a follower loop
.include inc/analog.inc

* supply and bias stand-ins
vsupply vdda 0 {vdd}
* These two sources stand in for the bias block: iota is PTAT, iflat is flat.
biota vdda iota i=1u*(temper+273.15)/300.15
biflat vdda iflat i=1u

* loop fixture
* cp sits at VDDA - 0.6 V and cn follows VREF through a 1.8 V level shift, so the loop nulls cp - cn.
vcp cpsource 0 {vdd-0.6}
rcp cpsource cp 1k
vshift cnsource vref {vdd-1.8}
rcn cnsource cn 1k
rdivider vref 0 600k
.nodeset v(vref)=1.2
cload vref 0 5p

* calibration pins, loop closed
vcal calsource 0 0
rcal calsource cal 1k
vcalb calbsource 0 {vdd}
rcalb calbsource calb 1k

* trim code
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
vd5 d5source 0 0
rd5 d5source d_5 1k
vhalf halfsource 0 0
rhalf halfsource half 1k
vdb0 db0source 0 {vdd}
rdb0 db0source db_0 1k
vdb1 db1source 0 {vdd}
rdb1 db1source db_1 1k
vdb2 db2source 0 {vdd}
rdb2 db2source db_2 1k
vdb3 db3source 0 {vdd}
rdb3 db3source db_3 1k
vdb4 db4source 0 {vdd}
rdb4 db4source db_4 1k
vdb5 db5source 0 {vdd}
rdb5 db5source db_5 1k
vhalfb halfbsource 0 {vdd}
rhalfb halfbsource halfb 1k

xota vdda 0 cp cn vref y x m iota iflat cal calb d_0 d_1 d_2 d_3 d_4 d_5 half db_0 db_1 db_2 db_3 db_4 db_5 halfb ota

.control
* Sparse 1.3, as in the decision bench, for a clean operating point at every code
option sparse
save cp cn
let high = @vsupply[dc]
let vos = vector(64)
let code = 0
while code < 64
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  let bit5 = floor(code / 32)
  alter vd0 dc = high * bit0
  alter vdb0 dc = high * (1 - bit0)
  alter vd1 dc = high * bit1
  alter vdb1 dc = high * (1 - bit1)
  alter vd2 dc = high * bit2
  alter vdb2 dc = high * (1 - bit2)
  alter vd3 dc = high * bit3
  alter vdb3 dc = high * (1 - bit3)
  alter vd4 dc = high * bit4
  alter vdb4 dc = high * (1 - bit4)
  alter vd5 dc = high * bit5
  alter vdb5 dc = high * (1 - bit5)
  op
  let value = v(cp) - v(cn)
  set value = "$&value"
  destroy
  setplot const
  let vos[code] = $value
  let code = code + 1
end

* steps against the average LSB
* A higher code moves the offset down, so every step of a monotonic DAC is negative.
let lsb = (vos[0] - vos[63]) / 63
let steps = vector(63)
let index = 0
while index < 63
  let steps[index] = vos[index] - vos[index + 1]
  let index = index + 1
end
let dnl = steps / lsb - 1
let dnl_worst_lsb = vecmax(abs(dnl))
let nonmonotonic = vecmin(steps) le 0
let lsb_mv = 1000 * lsb
print lsb_mv dnl_worst_lsb nonmonotonic
.endc
.end
