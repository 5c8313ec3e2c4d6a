faitrim latch block: decisions, watchdog and current

* supply and bias stand-in
vsupply vdda 0 {vdd}
* A PMOS mirror of a 0.5 uA PTAT reference stands in for the bias block's ilatch output.
bilatchref ilatchref 0 i=0.5u*(temper+273.15)/300.15
xilatchref ilatchref ilatchref vdda vdda sg13_hv_pmos w=2u l=4u
xilatchout ilatchsource ilatchref vdda vdda sg13_hv_pmos w=2u l=4u
.nodeset v(ilatchref)={vdd-0.9}
vmeasilatch ilatchsource ilatch 0
vmeassupply vdda vddlatch 0

* m and a stage 1 stand-in on y
vm msource 0 {vdd-0.85}
rm msource m 30k
* Stage 1 is modelled by its output resistance and capacitance, and m by its diode's 30 kOhm. A step
* of 100 mV behind 20 MOhm is 5 nA, which the input pair makes from a residual offset of 0.2 mV.
vystep ysource msource pwl(0 0 1.01u 0 1.015u 0.1 2.51u 0.1 2.515u -0.1 4.01u -0.1 4.015u 0.1 5.51u 0.1 5.515u -0.1)
ry ysource y 20meg
cy y 0 100f

* calibration controls through 1 kOhm with 5 ns edges
vcalin calinsource 0 pwl(0 0 1u 0 1.005u {vdd} 13u {vdd} 13.005u 0)
rcalin calinsource cal_in 1k
vcalbin calbinsource 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 13u 0 13.005u {vdd})
rcalbin calbinsource calb_in 1k
* four bits of 1.5 us: eq for the first 250 ns, lclk rises 1.25 us into the bit
veq eqsource 0 pwl(0 0 1u 0 1.005u {vdd} 1.25u {vdd} 1.255u 0 2.5u 0 2.505u {vdd} 2.75u {vdd} 2.755u 0
+ 4u 0 4.005u {vdd} 4.25u {vdd} 4.255u 0 5.5u 0 5.505u {vdd} 5.75u {vdd} 5.755u 0)
req eqsource equalise 1k
vlclk lclksource 0 pwl(0 0 2.25u 0 2.255u {vdd} 2.5u {vdd} 2.505u 0 3.75u 0 3.755u {vdd} 4u {vdd} 4.005u 0
+ 5.25u 0 5.255u {vdd} 5.5u {vdd} 5.505u 0 6.75u 0 6.755u {vdd} 7u {vdd} 7.005u 0)
rlclk lclksource lclk 1k

* outputs loaded as by the level shifters and the amplifier
ccomp comp 0 10f
ctrip trip 0 10f
ccal cal 0 30f
ccalb calb 0 30f

xlatch vddlatch 0 y m cal_in calb_in equalise lclk ilatch cal calb comp trip latch

.control
save y m comp trip cal i(vmeassupply) i(vmeasilatch)
let high = @vsupply[dc]
tran 2n 15u
let half = high / 2

* decisions, bits alternate between +0.2 mV and -0.2 mV
let difference = v(y) - v(m)
meas tran step_pos find difference at=2.25u
meas tran step_neg find difference at=3.75u
let y_minus_m_mv = 1000 * step_pos
meas tran comp1 find v(comp) at=2.4u
meas tran comp2 find v(comp) at=3.9u
meas tran comp3 find v(comp) at=5.4u
meas tran comp4 find v(comp) at=6.9u
let decide_pos = (comp1 gt half) * (comp3 gt half)
let decide_neg = (comp2 gt half) + (comp4 gt half)
meas tran tfall when v(comp)=half fall=1
let comp_delay_ns = (tfall - 3.7525u) * 1e9

* watchdog from the last rising lclk edge
meas tran ttrip when v(trip)=half rise=1
let trip_us = (ttrip - 6.7525u) * 1e6
meas tran cal_search find v(cal) at=6u
meas tran cal_tripped find v(cal) at=12.9u
meas tran trip_cleared find v(trip) at=14u

* current while searching and after calibration
let ilatchblock = i(vmeassupply) + i(vmeasilatch)
meas tran isearch avg ilatchblock from=1.1u to=6.9u
meas tran iidle avg ilatchblock from=13.5u to=15u
let i_cal_ua = isearch * 1e6
let i_idle_ua = iidle * 1e6
print decide_pos decide_neg y_minus_m_mv comp_delay_ns trip_us cal_search cal_tripped trip_cleared i_cal_ua i_idle_ua
.endc
.end
