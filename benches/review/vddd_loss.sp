review vddd_loss: VDDD is lost in the middle of the search with VDDA up, clock running, 5 mV injected; the VDDA side must be back in the reset state (loop closed, DAC at mid code) within 2 us of analog_ok falling
.param vos_inject=5m
.include ../inc/fsm.inc
.include inc/top.inc

* both supplies up in 1 us, RST_N tied to VDDD, VDDD falls to 0 V from 12 us to 13 us and stays off
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd_src 0 pwl(0 0 1u {vddd} 12u {vddd} 13u 0)
rvddd vddd_src vddd 1
rrst vddd rst_n 1k
vclk clk_src 0 pulse(0 {vddd} 0.2u 5n 5n 245n 500n)
rclk clk_src clk 1k

.control
save v(vref) v(vdda) v(vddd) v(xdut.cal) v(xdut.xanalog.analog_ok) v(xdut.xanalog.cala) v(xdut.xanalog.calg)
+ v(xdut.xanalog.da_0) v(xdut.xanalog.da_1) v(xdut.xanalog.da_2) v(xdut.xanalog.da_3)
+ v(xdut.xanalog.da_4) v(xdut.xanalog.da_5)
* 10 ns step limit: at 20 ns the transient stopped with a timestep too small at 12.4 us, on the
* bias block's node of1 while VDDD falls (run CI14)
tran 5n 30u 0 10n
let half = 0.5*vecmax(v(vdda))
let points = length(time)

* the search must be running when VDDD goes
meas tran cal_at_loss_v find v(xdut.cal) at=11.9u
meas tran calg_at_loss_v find v(xdut.xanalog.calg) at=11.9u
if calg_at_loss_v lt half
  echo "error: the loop was already closed when VDDD was lost"
  quit 1
end

meas tran t_aok_low when v(xdut.xanalog.analog_ok)=$&half fall=1
meas tran vddd_at_aok_low find v(vddd) at=$&t_aok_low
let aok_low_us = t_aok_low*1e6
let check_from = t_aok_low + 2u
if check_from gt time[points-1] - 1u
  echo "error: analog_ok fell too late for the check"
  quit 1
end

* loop and DAC from 2 us after analog_ok fell to the end
meas tran cala_max_v max v(xdut.xanalog.cala) from=$&check_from to=30u
meas tran calg_max_v max v(xdut.xanalog.calg) from=$&check_from to=30u
let code_after_loss = 0
let code_end = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level_after find v(xdut.xanalog.da_$bit) at=$&check_from
  meas tran level_end find v(xdut.xanalog.da_$bit) at=29.9u
  if level_after gt half
    let code_after_loss = code_after_loss + weight
  end
  if level_end gt half
    let code_end = code_end + weight
  end
  let weight = 2*weight
end
let loop_closed = calg_max_v lt 0.1*vecmax(v(vdda))
meas tran vref_v avg v(vref) from=28u to=30u
print aok_low_us code_after_loss code_end loop_closed vref_v
.endc
.end
