review pause_latch: the clock stays low for 8 us while lclk of the third bit is high
.param vos_inject=0 pulses_before=32 hold=0 pause_start=15.95u pause_end=23.95u t_end=53u
.include inc/pause.inc
.end
