* faitrim calibration comparator and clock watchdog

.subckt latch vdda vss y m cal_in calb_in eq lclk ilatch cal calb comp trip

* equalisation of y to m
* y is shorted to the mirror node m of stage 1 while eq is high, and again from shortly after the
* latch clock rises, so y is back near m before eq however far it went. While shorted, stage 1 is a
* diode that integrates nothing, and m stays where it was when the short opens. The null is then
* found at m's level, a few mV from x.
xresetnp1 resetmid eq vdda vdda sg13_hv_pmos w=0.8u l=1u $ nor of eq and lclkd2, stacked
xresetnp2 resetb lclkd2 resetmid vdda sg13_hv_pmos w=0.8u l=1u $ nor, stacked
xresetnn1 resetb eq vss vss sg13_hv_nmos w=0.4u l=1u $ nor
xresetnn2 resetb lclkd2 vss vss sg13_hv_nmos w=0.4u l=1u $ nor
* xeq has no dummy. A dummy on y switched from any other edge than xeq's would take its charge
* from y after the short has opened, and the charge xeq itself leaves is shared with the low m.
xeq y resetb m vdda sg13_hv_pmos w=0.6u l=0.5u $ a few kOhm

* followers
* The StrongARM kicks its gates hard when lclk rises. Matched followers give both gates the same
* small node, so the kick reaches neither y nor m.
xfollowy fy y followdrain vss sg13_hv_nmos w=8u l=2u $ 25 nA, 16 um2 for 1.8 mV of threshold sigma
xfollowm fm m followdrain vss sg13_hv_nmos w=8u l=2u $ matched to xfollowy
xfollowdrain followdrain calb_in vdda vdda sg13_hv_pmos w=1u l=0.5u $ cuts the followers off while cal_in is low
* Both outputs start from vss and charge up fast when cal_in rises. An unbiased output floats to a
* level of its own and then slews for more than a microsecond at 25 nA.
xfollowstarty fy calb_in vss vss sg13_hv_nmos w=0.4u l=0.5u $ empties fy while cal_in is low
xfollowstartm fm calb_in vss vss sg13_hv_nmos w=0.4u l=0.5u $ empties fm while cal_in is low
xfollowsinky fy ilatch vss vss sg13_hv_nmos w=2u l=16u $ half unit, 25 nA, 32 um2 for 1.2 mV of threshold sigma, which moves fy as much
xfollowsinkm fm ilatch vss vss sg13_hv_nmos w=2u l=16u $ matched to xfollowsinky
* A follower only falls at its sink current. Both sinks take another 200 nA while eq is high, so
* fy and the held gate behind it are back at y's level when a bit starts, however far y went in the
* last one.
xboostswitchy fy eq boosty vss sg13_hv_nmos w=0.4u l=0.5u $ switch
xboostswitchm fm eq boostm vss sg13_hv_nmos w=0.4u l=0.5u $ matched to xboostswitchy
xboostsinky boosty ilatch vss vss sg13_hv_nmos w=8u l=8u $ four units, 200 nA
xboostsinkm boostm ilatch vss vss sg13_hv_nmos w=8u l=8u $ matched to xboostsinky
xfollowcapy fy vss cap_cmim w=5u l=5u $ 40 fF soaks up the kick, small enough to settle 0.2 us after cal_in rises
xfollowcapm fm vss cap_cmim w=5u l=5u $ matched to xfollowcapy

* sampled comparator inputs
* The gates of the StrongARM are cut from the followers as lclk rises and the StrongARM is clocked
* by the delayed lclk. Its kick then lands on two equal floating gates and never reaches fy, fm or
* y.
xsampleinvp lclkb lclk vdda vdda sg13_hv_pmos w=0.8u l=0.5u $ logic inverter, fast so the gates are held before the StrongARM is clocked
xsampleinvn lclkb lclk vss vss sg13_hv_nmos w=0.4u l=0.5u $ logic inverter
xsampley gy lclkb fy vss sg13_hv_nmos w=0.6u l=0.5u $ open while lclk is high
xsamplem gm lclkb fm vss sg13_hv_nmos w=0.6u l=0.5u $ matched to xsampley
xholdy gy vss cap_cmim w=5u l=5u $ 40 fF on each gate
xholdm gm vss cap_cmim w=5u l=5u $ matched to xholdy
xarminvp armb lclkd2 vdda vdda sg13_hv_pmos w=0.8u l=1u $ buffer of the delayed lclk
xarminvn armb lclkd2 vss vss sg13_hv_nmos w=0.4u l=1u $ buffer
xarmp arm armb vdda vdda sg13_hv_pmos w=1.6u l=0.5u $ drives the StrongARM clock
xarmn arm armb vss vss sg13_hv_nmos w=0.8u l=0.5u $ drives the StrongARM clock

* StrongARM comparator, resets while arm is low
xtail tail arm vss vss sg13_hv_nmos w=0.6u l=0.5u $ clocked tail
xiny diy gy tail vss sg13_hv_nmos w=16u l=1u $ input on the held y follower, 16 um2 for 1.8 mV of threshold sigma
xinm dim gm tail vss sg13_hv_nmos w=16u l=1u $ matched to xiny
xcrossny outy outm diy vss sg13_hv_nmos w=2u l=1u $ cross-coupled pair, 2 um2 for a small share of the offset
xcrossnm outm outy dim vss sg13_hv_nmos w=2u l=1u $ cross-coupled pair
xcrosspy outy outm vdda vdda sg13_hv_pmos w=2u l=1u $ cross-coupled pair
xcrosspm outm outy vdda vdda sg13_hv_pmos w=2u l=1u $ cross-coupled pair
xresety outy arm vdda vdda sg13_hv_pmos w=1.2u l=1u $ precharge, long so that its turn-off adds little offset
xresetm outm arm vdda vdda sg13_hv_pmos w=1.2u l=1u $ matched to xresety
xresetdy diy arm vdda vdda sg13_hv_pmos w=1.2u l=1u $ precharge of the inner node, long as xresety
xresetdm dim arm vdda vdda sg13_hv_pmos w=1.2u l=1u $ matched to xresetdy

* output buffers
* Equal inverters load outy and outm alike whatever the stored state, so the latch keeps no memory.
xbufyp sety outy vdda vdda sg13_hv_pmos w=0.8u l=1u $ logic inverter
xbufyn sety outy vss vss sg13_hv_nmos w=0.4u l=1u $ logic inverter
xbufmp setm outm vdda vdda sg13_hv_pmos w=0.8u l=1u $ logic inverter
xbufmn setm outm vss vss sg13_hv_nmos w=0.4u l=1u $ logic inverter

* SR latch holds comp between decisions
xsetp1 qb sety sq vdda sg13_hv_pmos w=1.6u l=1u $ nor of sety and q, stacked
xsetp2 sq q vdda vdda sg13_hv_pmos w=1.6u l=1u $ nor, stacked
xsetn1 qb sety vss vss sg13_hv_nmos w=0.4u l=1u $ nor
xsetn2 qb q vss vss sg13_hv_nmos w=0.4u l=1u $ nor
xrstp1 q setm rq vdda sg13_hv_pmos w=1.6u l=1u $ nor of setm and qb, stacked
xrstp2 rq qb vdda vdda sg13_hv_pmos w=1.6u l=1u $ nor, stacked
xrstn1 q setm vss vss sg13_hv_nmos w=0.4u l=1u $ nor
xrstn2 q qb vss vss sg13_hv_nmos w=0.4u l=1u $ nor
xcompp comp qb vdda vdda sg13_hv_pmos w=0.8u l=1u $ output inverter, comp high when y was above m
xcompn comp qb vss vss sg13_hv_nmos w=0.4u l=1u $ output inverter

* ilatch reference
* ilatch flows whenever the bias runs, so the follower sinks are at their current when cal_in
* rises. Started with cal_in, the mirrors took about 0.5 us, the followers charged up unloaded and
* then fell at 25 nA through the whole first bit, which was decided on their slew.
xbias ilatch ilatch vss vss sg13_hv_nmos w=10u l=4u ng=10 $ ten units take the 0.5 uA

* watchdog ramp
* The ramp is precharged to VDDA and falls at 25 nA until the detector trips after about 4 us.
xrampsink ramp ilatch vss vss sg13_hv_nmos w=1u l=8u $ half unit, 25 nA
xramp ramp vdda cap_cmim w=4u l=4u $ 24 fF plus the detector gate to VDDA, so the ramp starts at VDDA and moves with it
xprecharge ramp clearb vdda vdda sg13_hv_pmos w=2u l=0.5u $ refills the ramp within the 15 ns edge pulse

* rising edge of lclk
xdelay1p lclkd1 lclk vdda vdda sg13_hv_pmos w=0.4u l=10u $ weak inverter sets the pulse width
xdelay1n lclkd1 lclk vss vss sg13_hv_nmos w=0.4u l=10u $ weak inverter
xdelaycap vss lclkd1 vss vss sg13_hv_nmos w=2u l=2u $ 20 fF gate load, about 15 ns with the weak inverter
xdelay2p lclkd2 lclkd1 vdda vdda sg13_hv_pmos w=0.4u l=2u $ long, limits crowbar current on the slow edge
xdelay2n lclkd2 lclkd1 vss vss sg13_hv_nmos w=0.4u l=2u $ long, limits crowbar current on the slow edge
xdelay3p lclkdb lclkd2 vdda vdda sg13_hv_pmos w=0.8u l=1u $ inverted delayed clock
xdelay3n lclkdb lclkd2 vss vss sg13_hv_nmos w=0.4u l=1u $ inverted delayed clock
xpulsep1 pulseb lclk vdda vdda sg13_hv_pmos w=0.8u l=1u $ nand of lclk and lclkdb
xpulsep2 pulseb lclkdb vdda vdda sg13_hv_pmos w=0.8u l=1u $ nand
xpulsen1 pulseb lclk sp vss sg13_hv_nmos w=0.4u l=1u $ nand, stacked
xpulsen2 sp lclkdb vss vss sg13_hv_nmos w=0.4u l=1u $ nand, stacked

* ramp precharge on each edge and while cal_in is low
xclearp1 clear pulseb vdda vdda sg13_hv_pmos w=0.8u l=1u $ nand of pulseb and cal_in
xclearp2 clear cal_in vdda vdda sg13_hv_pmos w=0.8u l=1u $ nand
xclearn1 clear pulseb sc vss sg13_hv_nmos w=0.4u l=1u $ nand, stacked
xclearn2 sc cal_in vss vss sg13_hv_nmos w=0.4u l=1u $ nand, stacked
xclearbp clearb clear vdda vdda sg13_hv_pmos w=0.8u l=1u $ logic inverter
xclearbn clearb clear vss vss sg13_hv_nmos w=0.4u l=1u $ logic inverter

* threshold detector
* Long devices keep the crowbar current small while the ramp passes the threshold.
xdetectp ramplow ramp vdda vdda sg13_hv_pmos w=0.4u l=10u $ long, limits crowbar current
xdetectn ramplow ramp vss vss sg13_hv_nmos w=0.4u l=10u $ long, limits crowbar current
xdetectbp rampb ramplow vdda vdda sg13_hv_pmos w=0.8u l=1u $ active low set of the trip latch
xdetectbn rampb ramplow vss vss sg13_hv_nmos w=0.4u l=1u $ logic inverter

* trip latch, cleared while cal_in is low
xtripp1 tripq rampb vdda vdda sg13_hv_pmos w=0.8u l=1u $ nand of rampb and tripb, set once the ramp has fallen past the threshold
xtripp2 tripq tripb vdda vdda sg13_hv_pmos w=0.8u l=1u $ nand
xtripn1 tripq rampb st vss sg13_hv_nmos w=0.4u l=1u $ nand, stacked
xtripn2 st tripb vss vss sg13_hv_nmos w=0.4u l=1u $ nand, stacked
xtripbp1 tripb cal_in vdda vdda sg13_hv_pmos w=0.8u l=1u $ nand of cal_in and tripq
xtripbp2 tripb tripq vdda vdda sg13_hv_pmos w=0.8u l=1u $ nand
xtripbn1 tripb cal_in stb vss sg13_hv_nmos w=0.4u l=1u $ nand, stacked
xtripbn2 stb tripq vss vss sg13_hv_nmos w=0.4u l=1u $ nand, stacked
xtripoutp trip tripb vdda vdda sg13_hv_pmos w=0.8u l=1u $ output inverter
xtripoutn trip tripb vss vss sg13_hv_nmos w=0.4u l=1u $ output inverter

* gated calibration outputs
xcalbp1 calb cal_in vdda vdda sg13_hv_pmos w=0.8u l=1u $ nand of cal_in and tripb
xcalbp2 calb tripb vdda vdda sg13_hv_pmos w=0.8u l=1u $ nand
xcalbn1 calb cal_in sg vss sg13_hv_nmos w=0.4u l=1u $ nand, stacked
xcalbn2 sg tripb vss vss sg13_hv_nmos w=0.4u l=1u $ nand, stacked
xcalp cal calb vdda vdda sg13_hv_pmos w=2.4u l=0.5u $ drives S2 and the input selection
xcaln cal calb vss vss sg13_hv_nmos w=1.2u l=0.5u $ drives S2 and the input selection

.ends latch
