review pause_equalise: the clock stays high for 8 us from the start of the third bit, with eq asserted
.param vos_inject=0 pulses_before=19 hold=1 pause_start=9.7u pause_end=17.7u t_end=44u
.include inc/pause.inc
.end
