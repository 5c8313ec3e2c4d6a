review cal_beyond_low: calibration from an injected offset of -10.5m, beyond the end of the trim range
.include ../inc/fsm.inc
.include ../inc/faitrim.inc
.include ../inc/codes.inc
.include ../inc/vos_inject.inc
.param vos_inject=-10.5m
.include ../inc/cal_top.inc
.include ../inc/cal_measure.inc
.end
