* Offset injection at the error amplifier's + input device, for decks that instantiate faitrim
* as xdut and set .param vos_inject.
* The device's threshold rises by vos_inject, on top of its own mismatch. PSP shifts its flat-band
* voltage by delvto, so this acts as a source of vos_inject in series with the + gate (gate at the
* selected input minus vos_inject), behind the input selection, and calibration sees it as it would
* see the pair's own offset. A DC op of one input device alone at tt gave the same drain current
* to 0.1 % for a 5 mV threshold shift as for a 5 mV gate step.
vvos_inject vos_inject_value 0 dc {vos_inject}
.control
let vos_inject_v = @vvos_inject[dc]
alter @n.xdut.xanalog.xota.xinput.xinp.nsg13_hv_nmos[delvto] = @n.xdut.xanalog.xota.xinput.xinp.nsg13_hv_nmos[delvto] + vos_inject_v
.endc
