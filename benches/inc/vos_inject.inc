* Offset injection at the error amplifier's + input device, for decks that instantiate faitrim
* as xdut and set .param vos_inject.
* The device's threshold rises by vos_inject, on top of its own mismatch. PSP shifts its flat-band
* voltage by delvto, so this acts as a source of vos_inject in series with the + gate (gate at the
* selected input minus vos_inject), behind the input selection, and calibration sees it as it would
* see the pair's own offset. A DC op of one input device alone at tt gave the same drain current
* to 0.1 % for a 5 mV threshold shift as for a 5 mV gate step.
* ngspice only warns when alter names no device, and then runs on with no offset injected. The
* shift is read back, and the run stops with exit status 1 unless it arrived, so that no figure
* is printed from a run that injected nothing.
vvos_inject vos_inject_value 0 dc {vos_inject}
.control
let vos_inject_v = @vvos_inject[dc]
let vos_inject_ok = 0
let delvto_own = @n.xdut.xanalog.xota.xinput.xinp.nsg13_hv_nmos[delvto]
alter @n.xdut.xanalog.xota.xinput.xinp.nsg13_hv_nmos[delvto] = delvto_own + vos_inject_v
let vos_inject_ok = abs(@n.xdut.xanalog.xota.xinput.xinp.nsg13_hv_nmos[delvto] - delvto_own - vos_inject_v) le 1e-9
if vos_inject_ok = 0
  echo "error: vos_inject did not reach the + input device of the error amplifier"
  quit 1
end
.endc
