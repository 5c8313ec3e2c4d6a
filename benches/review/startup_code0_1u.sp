review startup_code0_1u: start-up over a 1 us ramp with the trim DAC held at code 0
.param ramp=1u dac_high=0
.include inc/startup_code.inc
.end
