review pause_integrate: the clock stays low for 8 us after eq of the third bit, while y integrates
.param vos_inject=0 pulses_before=20 hold=0 pause_start=9.95u pause_end=17.95u t_end=44u
.include inc/pause.inc
.end
