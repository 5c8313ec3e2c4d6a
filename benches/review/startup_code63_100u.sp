review startup_code63_100u: start-up over a 100 us ramp with the trim DAC held at code 63
.param ramp=100u dac_high=1
.include inc/startup_code.inc
.end
