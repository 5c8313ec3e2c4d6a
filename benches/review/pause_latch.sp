review pause_latch: the clock stays low for 8 us while lclk of the third bit is high
.param vos_inject=0 pulses_before=33 hold=0 pause_start=16.45u pause_end=24.45u t_end=55u
.include inc/pause.inc
.end
