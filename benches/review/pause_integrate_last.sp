review pause_integrate_last: the clock stays low for 8 us while y integrates in the last bit
.param vos_inject=0 pulses_before=42 hold=0 pause_start=20.95u pause_end=28.95u t_end=57u
.include inc/pause.inc

* the search must start again, so READY comes a whole search after the clock resumes
.meas tran ready_after_resume_us param='(t_ready-pause_end)*1e6'
.end
