review startup_code0_100u: start-up over a 100 us ramp with the trim DAC held at code 0
.param ramp=100u dac_high=0
.include inc/startup_code.inc
.end
