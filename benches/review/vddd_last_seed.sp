review vddd_last_seed: VDDD after VDDA, the FSM wakes up in a random state drawn with seed 12345
.param vos_inject=0 t_end=61u
.include inc/vddd_last.inc
.model fsm_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/faitrim_cal.vvp" "+fsm_seed=12345" "+fsm_wake_ns=26000"]
.end
