* Offset injection into the error amplifier, for decks that instantiate faitrim as xdut and set
* .param vos_inject, the offset wanted at the input.
* The threshold of the y-side load (xloady) moves by -2.5 times vos_inject. Its current then
* adds to y as the pair's own offset would, inside the calibration loop. The load stays in
* ota.spice, whose names the extracted input cell does not change, so one deck serves the
* schematic and the drawn core. At tt on the schematic a 5 mV threshold step gave -1.98 mV at
* the input and 5 mV at the + input device gave 5.00 mV, so one volt of load threshold is 0.40 V
* at the input (cal bench of this injection, `signoff sim` at tt with --schematic, run build/run_inj2).
* Every deck prints vos_pre_mv, the input offset before the search, for what arrived.
* ngspice only warns when alter names no device, and then runs on with no offset injected. The
* shift is read back, and the run stops with exit status 1 unless it arrived, so that no figure
* is printed from a run that injected nothing.
vvos_inject vos_inject_value 0 dc {vos_inject}
.control
let vos_inject_v = -2.5*@vvos_inject[dc]
let vos_inject_ok = 0
let delvto_own = @n.xdut.xanalog.xota.xloady.nsg13_hv_pmos[delvto]
alter @n.xdut.xanalog.xota.xloady.nsg13_hv_pmos[delvto] = delvto_own + vos_inject_v
let vos_inject_ok = abs(@n.xdut.xanalog.xota.xloady.nsg13_hv_pmos[delvto] - delvto_own - vos_inject_v) le 1e-9
if vos_inject_ok = 0
  echo "error: vos_inject did not reach the y-side load of the error amplifier"
  quit 1
end
.endc
