review vddd_last_search: VDDD after VDDA, the FSM wakes up mid-search with cal, half and lclk high and code 46
.param vos_inject=0 t_end=61u
.include inc/vddd_last.inc
.model fsm_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/faitrim_cal.vvp" "+fsm_state=393273601" "+fsm_wake_ns=26000"]
.end
