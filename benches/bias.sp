bias: output currents, analog_ok thresholds and start-up from 0 V
* Each output drives its consumer's input devices.
* The temperature sweep of iflat is a .dc temp sweep inside this deck.

xbias vdda 0 vddd icore iota iflat ipwl1 ipwl2 ilatch analog_ok bias_ok vg pc bias
cbias_ok bias_ok 0 20f
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply supply vdda 10
vdigital digital 0 dc {vddd} pwl(0 0 1u {vddd})
rdigital digital vddd 10
cload analog_ok 0 20f
* half of VDDA, the logic threshold at which analog_ok (a VDDA-domain signal) is read in every sweep
ehalf half 0 vdda 0 0.5

* next-stage loads, each behind a 0 V source that reads its current
* icore: the core's cascode-gate chain (step resistor, emitter follower, VB switch)
vcore icore icore_load 0
xrstep icore_load chain_s 0 rppd w=0.5u l=1130u
xmpf chain_m emitter chain_s chain_s sg13_hv_pmos w=8u l=1u
xmsns chain_m base 0 0 sg13_hv_nmos w=2u l=1u
xcasc1 cascode1 icore_load 0 0 sg13_hv_nmos w=10u l=1u
xcasc2 cascode2 icore_load 0 0 sg13_hv_nmos w=10u l=1u
vemitter emitter 0 0.32
vbase base 0 1.0
vcascode cascode1 0 0.7
vcascode2 cascode2 0 0.7

* iota: the amplifier's tail diode
vota iota iota_load 0
xota_diode iota_load iota_load 0 0 sg13_hv_nmos w=4u l=4u

* iflat: the trim DAC's reference diode
vflat iflat iflat_load 0
xflat_diode iflat_load iflat_load 0 0 sg13_hv_nmos w=20u l=8u ng=10

* ipwl1 and ipwl2: the curvature cells at mid code, node A and the taps at their 27 C values
vpwl1 ipwl1 ipwl1_load 0
vpwl2 ipwl2 ipwl2_load 0
xpwl1 vdda 0 vg pc node_a tap1 ipwl1_load lo lo lo lo gh gh gh gh gh lo pwl rfix=75k rlsb=9.68k
xpwl2 vdda 0 vg pc node_a tap2 ipwl2_load lo lo lo lo gh gh gh gh gh lo pwl rfix=122.3k rlsb=12.24k
vnode_a node_a 0 0.30
vtap1 tap1 0 0.28
vtap2 tap2 0 0.33
vlo lo 0 0
vhi hi 0 {vdd}
* the K codes' gates swing to the rail vg, as their shifters have it in the analog top cell
rgatehigh vg gh 1k

* ilatch: the comparator's switch and reference diode while cal is high
vlatch ilatch ilatch_load 0
xlatch_switch ilatch_load vdda latch_bias 0 sg13_hv_nmos w=1u l=0.5u
xlatch_diode latch_bias latch_bias 0 0 sg13_hv_nmos w=10u l=4u ng=10

.control
* operating point
op
let icore_ua = i(vcore)*1e6
let iota_ua = i(vota)*1e6
let iflat_ua = i(vflat)*1e6
let ipwl1_ua = i(vpwl1)*1e6
let ipwl2_ua = i(vpwl2)*1e6
let ilatch_ua = i(vlatch)*1e6
let bias_own_ua = -i(vsupply)*1e6 - icore_ua - iota_ua - iflat_ua - ipwl1_ua - ipwl2_ua - ilatch_ua
let analog_ok_v = v(analog_ok)
echo "icore_ua = $&icore_ua"
echo "iota_ua = $&iota_ua"
echo "iflat_ua = $&iflat_ua"
echo "ipwl1_ua = $&ipwl1_ua"
echo "ipwl2_ua = $&ipwl2_ua"
echo "ilatch_ua = $&ilatch_ua"
echo "bias_own_ua = $&bias_own_ua"
echo "analog_ok_v = $&analog_ok_v"
let vg_v = v(vg)
echo "vg_v = $&vg_v"

* the gate rail and the PTAT current from 2.7 to 3.6 V, at this corner's temperature
dc vsupply 2.7 3.61 0.9
let rail = v(vg)
let ptat = i(vota)
let vg_line_mv = (rail[1] - rail[0])*1e3
let iota_line_pct = (ptat[1] - ptat[0])/ptat[0]*100
echo "vg_line_mv = $&vg_line_mv"
echo "iota_line_pct = $&iota_line_pct"

* iflat and icore over temperature
dc temp -40 125 5
let flat = i(vflat)
let core = i(vcore)
let rail = v(vg)
let vg_min_v = vecmin(rail)
let vg_max_v = vecmax(rail)
echo "vg_min_v = $&vg_min_v"
echo "vg_max_v = $&vg_max_v"
let iflat_spread_pct = (vecmax(flat) - vecmin(flat))/mean(flat)*100
let icore_ratio = core[length(core)-1]/core[0]
echo "iflat_spread_pct = $&iflat_spread_pct"
echo "icore_ratio_125_m40 = $&icore_ratio"

* analog_ok thresholds where it crosses half of VDDA, falling sweep first so the rising one starts from the low state
* A DC sweep puts its source back afterwards, so VDDD is at its corner value for the VDDA sweeps.
dc vsupply 3.6 1.0 -0.01
meas dc aok_vdda_fall_v when v(analog_ok)=v(half) fall=1
dc vsupply 1.0 3.6 0.01
meas dc aok_vdda_v when v(analog_ok)=v(half) rise=1
dc vdigital 1.3 0.4 -0.005
meas dc aok_vddd_fall_v when v(analog_ok)=v(half) fall=1
dc vdigital 0.4 1.3 0.005
meas dc aok_vddd_v when v(analog_ok)=v(half) rise=1

* start-up from 0 V with a 1 us ramp of both supplies (the PWL parts of the sources)
tran 10n 20u uic
meas tran startup_icore find i(vcore) at=20u
let ninety = 0.9*startup_icore
* the last rise, since a uic start puts a current spike on icore in its first nanoseconds
meas tran startup_time when i(vcore)=$&ninety rise=last
meas tran startup_aok find v(analog_ok) at=20u
let startup_icore_ua = startup_icore*1e6
let startup_t_us = startup_time*1e6
echo "startup_icore_ua = $&startup_icore_ua"
echo "startup_t_us = $&startup_t_us"
echo "startup_aok_v = $&startup_aok"
.endc
.end
