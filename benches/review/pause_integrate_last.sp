review pause_integrate_last: the clock stays low for 8 us while y integrates in the last bit
.param vos_inject=0 pulses_before=43 hold=0 pause_start=21.45u pause_end=29.45u t_end=59u
.include inc/pause.inc

* the search must start again, so READY comes a whole search after the clock resumes
.meas tran ready_after_resume_us param='(t_ready-pause_end)*1e6'
.end
