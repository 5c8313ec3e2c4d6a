* calibration interface held in the closed-loop state, DAC at mid code 32
vdac_5 dac_5_drive 0 dc {vddd}
rdac_5 dac_5_drive dac_5 1k
rdac_0 dac_0 0 1k
rdac_1 dac_1 0 1k
rdac_2 dac_2 0 1k
rdac_3 dac_3 0 1k
rdac_4 dac_4 0 1k
rcal cal 0 1k
req eq 0 1k
rlclk lclk 0 1k
rhalf half 0 1k
