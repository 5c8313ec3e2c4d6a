noise: 0.1 to 10 Hz output noise of the closed loop at start codes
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
* Sparse 1.3, because KLU breaks .noise
option sparse
noise v(vref) vdda dec 20 0.1 10
setplot noise2
let noise_uv = onoise_total*1e6
echo "noise_uvrms = $&noise_uv"
setplot noise1
* point 20 of the sweep is 1 Hz
let density_nv = onoise_spectrum[20]*1e9
echo "density_1hz_nv = $&density_nv"
* the density for the datasheet, over a wider band than the 0.1 to 10 Hz figure
noise v(vref) vdda dec 10 0.1 1meg
setplot noise3
wrdata noise_curve.txt onoise_spectrum
.endc
.end
