* whole reference from a 1 us supply ramp with a 2 MHz clock, for the calibration decks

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
