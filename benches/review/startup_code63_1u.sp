review startup_code63_1u: start-up over a 1 us ramp with the trim DAC held at code 63
.param ramp=1u dac_high=1
.include inc/startup_code.inc
.end
