* Offset injection into the error amplifier, for decks that instantiate faitrim as xdut and set
* .param vos_inject, the offset wanted at the input.
* The thresholds of the first stage's two loads (xloady and xloadm in ota.spice) move apart by
* 2.66 times vos_inject, half on each side. Their currents then reach y as the pair's own offset
* would, inside the calibration loop, and splitting the shift keeps positive and negative offsets
* alike. The loads are not drawn, so their names are the same on the schematic and the drawn core.
* At tt on the schematic a 5 mV threshold step on xloady alone gave -1.98 mV at the input, and
* 5 mV at the + input device 5.48 mV (run build/run_inj2). Split at 2.5 times, +10.5 and -10.5 mV
* arrived as +9.34 and -10.36 mV around the amplifier's own -0.5 mV, 0.94 of what was asked
* (run build/run_tt2), hence 2.66. Every deck prints vos_pre_mv, the input offset before the
* search, for what arrived.
* ngspice only warns when alter names no device, and then runs on with no offset injected. The
* shift is read back, and the run stops with exit status 1 unless it arrived, so that no figure
* is printed from a run that injected nothing.
vvos_inject vos_inject_value 0 dc {vos_inject}
.control
let vos_inject_v = 1.33*@vvos_inject[dc]
let vos_inject_ok = 0
let delvto_y = @n.xdut.xanalog.xota.xloady.nsg13_hv_pmos[delvto]
let delvto_m = @n.xdut.xanalog.xota.xloadm.nsg13_hv_pmos[delvto]
alter @n.xdut.xanalog.xota.xloady.nsg13_hv_pmos[delvto] = delvto_y - vos_inject_v
alter @n.xdut.xanalog.xota.xloadm.nsg13_hv_pmos[delvto] = delvto_m + vos_inject_v
let moved_y = @n.xdut.xanalog.xota.xloady.nsg13_hv_pmos[delvto] - delvto_y
let moved_m = @n.xdut.xanalog.xota.xloadm.nsg13_hv_pmos[delvto] - delvto_m
let vos_inject_ok = abs(moved_y + vos_inject_v) le 1e-9 & abs(moved_m - vos_inject_v) le 1e-9
if vos_inject_ok = 0
  echo "error: vos_inject did not reach the loads of the error amplifier"
  quit 1
end
.endc
