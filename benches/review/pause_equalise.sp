review pause_equalise: the clock stays high for 8 us from the start of the third bit, with eq asserted
.param vos_inject=0 pulses_before=28 hold=1 pause_start=14.2u pause_end=22.2u t_end=51.5u
.include inc/pause.inc
.end
