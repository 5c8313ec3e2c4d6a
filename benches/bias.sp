bias: output currents, analog_ok thresholds and start-up from 0 V
* Each output pin is held at its consumer's operating voltage by a source that reads the current.
* The temperature sweep of iflat is a .dc temp sweep inside this deck.

xbias vdda 0 vddd icore iota iflat ipwl1 ipwl2 ilatch analog_ok bias
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply supply vdda 10
vdigital digital 0 dc {vddd} pwl(0 0 1u {vddd})
rdigital digital vddd 10
cload analog_ok 0 20f
* half of VDDA, the logic threshold at which analog_ok (a VDDA-domain signal) is read in every sweep
ehalf half 0 vdda 0 0.5

vcore icore 0 1.5
vota iota 0 1.6
vflat iflat 0 2.0
vpwl1 ipwl1 0 1.9
vpwl2 ipwl2 0 1.9
vlatch ilatch 0 1.5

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

* iflat and icore over temperature
dc temp -40 125 5
let flat = i(vflat)
let core = i(vcore)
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
meas tran startup_time when i(vcore)=$&ninety rise=1
meas tran startup_aok find v(analog_ok) at=20u
let startup_icore_ua = startup_icore*1e6
let startup_t_us = startup_time*1e6
echo "startup_icore_ua = $&startup_icore_ua"
echo "startup_t_us = $&startup_t_us"
echo "startup_aok_v = $&startup_aok"
.endc
.end
