review startup_vos_high_1u: start-up over a 1 us ramp with 9.5 mV injected at the error amplifier, clock idle
.param ramp=1u vos_inject=9.5m
.include inc/startup_vos.inc
.end
