review vddd_last_done: VDDD after VDDA, the FSM wakes up in DONE with READY high and code 45
.param vos_inject=0 t_end=61u
.include inc/vddd_last.inc
.model fsm_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/faitrim_cal.vvp" "+fsm_state=914407427" "+fsm_wake_ns=26000"]
.end
