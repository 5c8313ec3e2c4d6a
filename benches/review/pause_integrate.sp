review pause_integrate: the clock stays low for 8 us after eq of the third bit, while y integrates
.param vos_inject=0 pulses_before=29 hold=0 pause_start=14.45u pause_end=22.45u t_end=51.5u
.include inc/pause.inc
.end
