review ramp_clock_reset: 100 us VDDA ramp to 3.6 V with the clock running, RST_N held low until VDDA has settled and 5 mV injected at the error amplifier
.param vos_inject=5m t_end=134u vdda_end=3.6
.include inc/slow_ramp.inc
vrst rst_src 0 pwl(0 0 101u 0 101.005u {vddd})
.end
