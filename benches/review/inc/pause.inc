* calibration with a clock pause longer than the watchdog time, then a normal finish
.include ../../inc/fsm.inc
.include top.inc

vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd_src 0 pwl(0 0 1u {vddd})
rvddd vddd_src vddd 1
vrst rst_src 0 pwl(0 0 2u 0 2.005u {vddd})
rrst rst_src rst_n 1k

* clock before the pause, an optional high level through it, and the clock after it
vclkbefore clk_before 0 pulse(0 {vddd} 0.2u 5n 5n 245n 500n {pulses_before})
vclkhold clk_hold clk_before pulse(0 {hold*vddd} {pause_start} 5n 5n {pause_end-pause_start-5n} 1 1)
vclkafter clk_src clk_hold pulse(0 {vddd} {pause_end+0.25u} 5n 5n 245n 500n)
rclk clk_src clk 1k

.save v(xdut.eq) v(xdut.lclk) v(xdut.cal) v(xdut.trip)
.tran 5n {t_end} 0 20n

* state at the pause
.meas tran cal_in_pause find v(xdut.cal) at={pause_start+0.5u}
.meas tran eq_in_pause find v(xdut.eq) at={pause_start+0.5u}
.meas tran lclk_in_pause find v(xdut.lclk) at={pause_start+0.5u}
.meas tran trip_at_resume find v(xdut.trip) at={pause_end}
.meas tran t_trip when v(xdut.trip)={vddd/2} rise=1
.meas tran trip_us param='t_trip*1e6'
.include result.inc
