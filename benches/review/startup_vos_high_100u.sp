review startup_vos_high_100u: start-up over a 100 us ramp with 9.5 mV injected at the error amplifier, clock idle
.param ramp=100u vos_inject=9.5m
.include inc/startup_vos.inc
.end
