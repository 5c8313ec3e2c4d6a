psrr: VDDA to VREF rejection of the closed loop at start codes
.include inc/analog.inc
.include inc/codes.inc
.include inc/closed.inc

vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 dc {vddd}
xdut vdda vddd 0 vref vref
+ k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k1_0 k1_1 k1_2 k1_3 k1_4 k2_0 k2_1 k2_2 k2_3 k2_4
+ cal eq lclk half dac_0 dac_1 dac_2 dac_3 dac_4 dac_5 comp trip aok faitrim_analog
cload vref 0 5p

.control
* Sparse 1.3: with KLU the operating point stops at the unbiased dummy npn units
option sparse
ac dec 20 10 10meg
let gain = db(v(vref))
meas ac gain_1k find gain at=1k
meas ac gain_100k find gain at=100k
let psrr_1k = -gain_1k
let psrr_100k = -gain_100k
echo "psrr_1k_db = $&psrr_1k"
echo "psrr_100k_db = $&psrr_100k"
* the curve for the datasheet: frequency and gain from VDDA to VREF in dB
wrdata psrr_curve.txt gain
.endc
.end
