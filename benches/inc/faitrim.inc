* faitrim: the analog cell and the calibration logic, as a user instantiates the IP
.include analog.inc
.subckt faitrim vdda vddd vss vref clk rst_n ready
+ k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k1_0 k1_1 k1_2 k1_3 k1_4 k2_0 k2_1 k2_2 k2_3 k2_4
xanalog vdda vddd vss vref vref
+ k0_0 k0_1 k0_2 k0_3 k0_4 k0_5 k0_6 k0_7 k1_0 k1_1 k1_2 k1_3 k1_4 k2_0 k2_1 k2_2 k2_3 k2_4
+ cal eq lclk half dac_0 dac_1 dac_2 dac_3 dac_4 dac_5 comp trip aok faitrim_analog
xfsm vddd vss clk rst_n aok comp trip cal eq lclk half dac_0 dac_1 dac_2 dac_3 dac_4 dac_5 ready faitrim_fsm
.ends
