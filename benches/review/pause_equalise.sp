review pause_equalise: the clock stays high for 8 us from the start of the third bit, with eq asserted
.param vos_inject=0 pulses_before=26 hold=1 pause_start=13.2u pause_end=21.2u t_end=47.5u
.include inc/pause.inc
.end
