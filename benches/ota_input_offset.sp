ota_input: input-referred offset of the pair and trim DAC at mid code, drains held at the mirror's level
* The offset is the differential input that balances the y and m currents, found from two
* operating points 1 mV apart. A 2 uA tail and a 1 uA flat current stand in for the bias block.

vsupply vdda 0 {vdd}
biflat vdda iflat i=1u
itail tail 0 2u

* inputs near VDDA - 0.6 V, as at the core's sense nodes
vcm cm 0 {vdd-0.6}
vdiff inpsource cm 0
rinp inpsource inp 1k
rinn cm inn 1k

* drains at one PMOS drop below VDDA, each through a source that reads its current
vy y 0 {vdd-0.9}
vm m 0 {vdd-0.9}

* trim code 32, half low
vhigh high 0 {vdd}
rd0 0 d_0 1k
rd1 0 d_1 1k
rd2 0 d_2 1k
rd3 0 d_3 1k
rd4 0 d_4 1k
rd5 high d_5 1k
rhalf 0 half 1k
rdb0 high db_0 1k
rdb1 high db_1 1k
rdb2 high db_2 1k
rdb3 high db_3 1k
rdb4 high db_4 1k
rdb5 0 db_5 1k
rhalfb high halfb 1k

xdut vdda 0 inp inn tail y m iflat d_0 d_1 d_2 d_3 d_4 d_5 half db_0 db_1 db_2 db_3 db_4 db_5 halfb ota_input

.control
op
let unbalance = i(vy) - i(vm)
set unbalance = "$&unbalance"
alter vdiff dc = 1m
op
let slope = (i(vy) - i(vm) - $unbalance) / 1m
let vos_mv = 1000 * $unbalance / slope
echo "vos_mv = $&vos_mv"
.endc
.end
