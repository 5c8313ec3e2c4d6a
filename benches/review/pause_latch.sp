review pause_latch: the clock stays low for 8 us while lclk of the third bit is high
.param vos_inject=0 pulses_before=29 hold=0 pause_start=14.45u pause_end=22.45u t_end=48.5u
.include inc/pause.inc
.end
