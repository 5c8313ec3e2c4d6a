* Calibration FSM in Icarus through d_cosim, with 1.2 V input and output stages
* Its d_cosim model fsm_rtl is given by fsm.inc, or by a testbench that passes its own sim_args,
* such as the state the registers wake up in.

.subckt faitrim_fsm vddd vss clk rst_n aok comp trip cal eq lclk half dac_0 dac_1 dac_2 dac_3 dac_4 dac_5 ready

* reset is RST_N and analog_ok
xresetna resetb rst_n resetmid vss sg13_lv_nmos w=0.84u l=0.13u $ stacked, so twice the inverter NMOS
xresetnb resetmid aok vss vss sg13_lv_nmos w=0.84u l=0.13u $ same as xresetna
xresetpa resetb rst_n vddd vddd sg13_lv_pmos w=0.84u l=0.13u $ core-cell size
xresetpb resetb aok vddd vddd sg13_lv_pmos w=0.84u l=0.13u $ same as xresetpa
xresetinvn reset resetb vss vss sg13_lv_nmos w=0.42u l=0.13u $ core-cell size
xresetinvp reset resetb vddd vddd sg13_lv_pmos w=0.84u l=0.13u $ twice the NMOS for a mid-rail threshold

* input buffers
xclkbuf vddd vss clk clkin fsm_buffer
xcompbuf vddd vss comp compin fsm_buffer
xtripbuf vddd vss trip tripin fsm_buffer

* logic
ainputs [clkin reset compin tripin] [dclk drst_n dcomp dtrip] fsm_adc
.model fsm_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
* Equal thresholds keep x out of the Verilog, because a 0 to x step is a posedge there.
acal [dclk drst_n dcomp dtrip] [dcal deq dlclk dhalf ddac5 ddac4 ddac3 ddac2 ddac1 ddac0 dready] fsm_rtl
aoutputs [dcal deq dlclk dhalf ddac0 ddac1 ddac2 ddac3 ddac4 ddac5 dready] [cal_core eq_core lclk_core half_core dac0_core dac1_core dac2_core dac3_core dac4_core dac5_core ready_core] fsm_dac
.model fsm_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2n t_fall=2n

* output drivers
xcaldrv vddd vss cal_core cal fsm_driver
xeqdrv vddd vss eq_core eq fsm_driver
xlclkdrv vddd vss lclk_core lclk fsm_driver
xhalfdrv vddd vss half_core half fsm_driver
xdac0drv vddd vss dac0_core dac_0 fsm_driver
xdac1drv vddd vss dac1_core dac_1 fsm_driver
xdac2drv vddd vss dac2_core dac_2 fsm_driver
xdac3drv vddd vss dac3_core dac_3 fsm_driver
xdac4drv vddd vss dac4_core dac_4 fsm_driver
xdac5drv vddd vss dac5_core dac_5 fsm_driver
xreadydrv vddd vss ready_core ready fsm_driver

.ends faitrim_fsm

.subckt fsm_buffer vddd vss in out
xn1 mid in vss vss sg13_lv_nmos w=0.42u l=0.13u $ core-cell input load
xp1 mid in vddd vddd sg13_lv_pmos w=0.84u l=0.13u $ twice the NMOS for a mid-rail threshold
xn2 out mid vss vss sg13_lv_nmos w=0.42u l=0.13u $ same as xn1
xp2 out mid vddd vddd sg13_lv_pmos w=0.84u l=0.13u $ same as xp1
.ends fsm_buffer

.subckt fsm_driver vddd vss in out
xn1 mid in vss vss sg13_lv_nmos w=0.42u l=0.13u $ small first stage
xp1 mid in vddd vddd sg13_lv_pmos w=0.84u l=0.13u $ twice the NMOS for a mid-rail threshold
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u $ drives a level shifter and its wire in about 1 ns
xp2 out mid vddd vddd sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for a mid-rail threshold
.ends fsm_driver
