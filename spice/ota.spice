* faitrim two-stage Miller error amplifier

.subckt ota vdda vss cp cn vref y x m iota iflat cal calb d_0 d_1 d_2 d_3 d_4 d_5 half db_0 db_1 db_2 db_3 db_4 db_5 halfb

* input selection
* During calibration the + gate is moved onto cn, so the pair sees shorted inputs at the working common mode.
xselp inp cal cp vdda sg13_hv_pmos w=1u l=0.5u $ gate near VDDA - 0.6 V, PMOS is fully on
xseln inp calb cn vdda sg13_hv_pmos w=1u l=0.5u $ as xselp
xpassn inn vss cn vdda sg13_hv_pmos w=1u l=0.5u $ always on, balances the series resistance of xselp

* input pair and trim DAC
xinput vdda vss inp inn tail y m iflat d_0 d_1 d_2 d_3 d_4 d_5 half db_0 db_1 db_2 db_3 db_4 db_5 halfb ota_input

* mirror load
xloadm m m vdda vdda sg13_hv_pmos w=8u l=4u ng=2 $ 1.14 uA near weak inversion, low drop keeps the pair saturated
xloady y m vdda vdda sg13_hv_pmos w=8u l=4u ng=2 $ matched to xloadm

* tail and sinks
xbias iota iota vss vss sg13_hv_nmos w=4u l=4u $ takes the 1 uA PTAT iota
xtail tail iota vss vss sg13_hv_nmos w=8u l=4u ng=2 $ 2 uA tail, PTAT keeps the pair gm flat
xsink vref iota vss vss sg13_hv_nmos w=52u l=4u ng=13 $ 13 uA, the divider takes another 2 uA from stage 2

* calibration switch S2
xs2 x cal y vdda sg13_hv_pmos w=1u l=0.5u $ small, its charge moves VREF by Q/Cc when it opens

* second stage
xout vref x vdda vdda sg13_hv_pmos w=104u l=4u ng=26 $ 13 times xloadm for 15 uA at the same current density

* Miller compensation
xmiller x xz cap_cmim w=62u l=62u $ 5.8 pF, about 0.8 MHz GBW with the pair gm
xzero xz vref vss rppd w=0.5u l=38.5u $ 20 kOhm, well above 1/gm2, puts the zero in the left half plane against the core's own poles

.ends ota
