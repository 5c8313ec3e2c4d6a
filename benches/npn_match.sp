npn_array: emitter area ratio of the Q2 and Q1 units, read from their VBE difference at 5 uA each
* Collectors sit at the base voltage, as in the core. The ratio error is the area ratio that
* the VBE difference implies, against the drawn 32:4.

xarray c1 c2 b e1 e2 0 npn_array
vbase b 0 1.0
vc1 c1 0 1.0
vc2 c2 0 1.0
ie1 e1 0 5u
ie2 e2 0 5u
btemp t 0 v=temper

.control
op
let vt = 8.617333e-5*(v(t)+273.15)
let dvbe_mv = (v(e2)-v(e1))*1000
let ratio_error_pct = 100*(exp(dvbe_mv/1000/vt)/8 - 1)
echo "dvbe_mv = $&dvbe_mv"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
