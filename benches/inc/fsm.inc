* Calibration FSM in Icarus through d_cosim: the cells of fsm_cells.inc with the plain model
.include fsm_cells.inc
.model fsm_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/faitrim_cal.vvp"]
