review pause_equalise: the clock stays high for 8 us from the start of the third bit, with eq asserted
.param vos_inject=0 pulses_before=29 hold=1 pause_start=14.7u pause_end=22.7u t_end=53u
.include inc/pause.inc
.end
