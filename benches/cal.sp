cal: whole reference from a 1 us supply ramp with a 2 MHz clock, offset after calibration
.include inc/fsm.inc
.include inc/faitrim.inc
.include inc/codes.inc
.include inc/vos_inject.inc
.param vos_inject=0
.include inc/cal_top.inc
.include inc/cal_measure.inc
.end
