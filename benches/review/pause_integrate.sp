review pause_integrate: the clock stays low for 8 us after eq of the third bit, while y integrates
.param vos_inject=0 pulses_before=30 hold=0 pause_start=14.95u pause_end=22.95u t_end=53.5u
.include inc/pause.inc
.end
