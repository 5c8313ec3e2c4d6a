* faitrim as a user wires it, trim pins at the start codes
.include ../../inc/faitrim.inc
.include ../../inc/codes.inc
.include ../../inc/vos_inject.inc

xclkwire clk 0 cparasitic c=10f
xdut vdda vddd 0 vref clk rst_n ready
+ k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k1_0 k1_1 k1_2 k1_3 k1_4 k2_0 k2_1 k2_2 k2_3 k2_4
+ faitrim
cload vref 0 5p
