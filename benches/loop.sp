loop: loop gain of the reference at the divider top with 5 pF on VREF
.include inc/analog.inc
.include inc/codes.inc
.include inc/closed.inc

vdda vdda 0 dc {vdd}
vddd vddd 0 dc {vddd}
xdut vdda vddd 0 vref vsense
+ k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k1_0 k1_1 k1_2 k1_3 k1_4 k2_0 k2_1 k2_2 k2_3 k2_4
+ cal eq lclk half dac_0 dac_1 dac_2 dac_3 dac_4 dac_5 comp trip aok faitrim_analog
cload vref 0 5p

* Middlebrook's double injection at the divider top, where VREF keeps its divider load: a series
* source for the voltage loop gain, then a shunt current into vsense for the current loop gain.
vinject vsense vref dc 0 ac 1
iinject 0 vsense dc 0 ac 0

.control
* Sparse 1.3: with KLU the operating point stops at the unbiased dummy npn units
option sparse
ac dec 40 1 100meg
let tv = -v(vref)/v(vsense)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1 100meg
let ti = i(vinject)/(1 - i(vinject))
let loopgain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(loopgain)
let phase_deg = cph(loopgain)*180/pi
meas ac dc_gain_db find gain_db at=1
meas ac ugf_hz when gain_db=0 cross=1
meas ac phase_ugf find phase_deg at=ugf_hz
let lg_real = real(loopgain)
meas ac loop_dc_real find lg_real at=1
let pm = 180 + phase_ugf
echo "pm_deg = $&pm"
let ugf_mhz = ugf_hz/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_gain_db = $&dc_gain_db"
* the curves for the datasheet: frequency, loop gain in dB and phase in degrees
wrdata loop_curve.txt gain_db phase_deg
.endc
.end
