* faitrim calibration comparator, held copy of x and clock watchdog

.subckt latch vdda vss y x cal_in calb_in eq lclk ilatch cal calb comp trip

* copy of x
* The copy is taken while cal_in is low and held from its rising edge, before the gated cal opens S2.
* It steps up by 4 to 8 mV when the followers start. That only moves the level that y is equalised to.
xsamplep x cal_in hold vdda sg13_hv_pmos w=1u l=0.5u $ small switch, little charge on the copy
xsamplen x calb_in hold vss sg13_hv_nmos w=0.6u l=0.5u $ cancels part of the PMOS charge
xhold hold vdda cap_cmim w=52u l=52u $ 4 pF to VDDA, absorbs the stage 1 current during eq with tens of mV drift over a search

* equalisation of y to the copy
xeqinvp eqb eq vdda vdda sg13_hv_pmos w=0.8u l=1u $ logic inverter
xeqinvn eqb eq vss vss sg13_hv_nmos w=0.4u l=1u $ logic inverter
xeq y eqb hold vdda sg13_hv_pmos w=0.6u l=0.5u $ a few kOhm against at most 0.4 uA from stage 1
xeqdummy y eq y vdda sg13_hv_pmos w=0.3u l=0.5u $ half size, takes back the channel charge that xeq leaves on y

* followers
* The StrongARM kicks its gates hard when lclk rises. y carries 0.1 pF and the copy 4 pF, so the kick
* would read as a large difference. Matched followers give both gates the same small node instead.
xfollowy fy y followdrain vss sg13_hv_nmos w=2u l=1u $ 25 nA, small gate load on y
xfollowh fh hold followdrain vss sg13_hv_nmos w=2u l=1u $ matched to xfollowy
xfollowdrain followdrain calb_in vdda vdda sg13_hv_pmos w=1u l=0.5u $ cuts the followers off while cal_in is low
* Both outputs start from vss and charge up fast when cal_in rises. An unbiased output floats to a
* level of its own and then slews for more than a microsecond at 25 nA.
xfollowstarty fy calb_in vss vss sg13_hv_nmos w=0.4u l=0.5u $ empties fy while cal_in is low
xfollowstarth fh calb_in vss vss sg13_hv_nmos w=0.4u l=0.5u $ empties fh while cal_in is low
xfollowsinky fy bias vss vss sg13_hv_nmos w=1u l=8u $ half unit, 25 nA
xfollowsinkh fh bias vss vss sg13_hv_nmos w=1u l=8u $ half unit, 25 nA
* A follower only falls at its sink current. After a bit that took y far up, fy lagged y by more than
* a microsecond at 25 nA, and at VDDA = 3.6 V the next decision came out wrong. Both sinks take
* another 200 nA while eq is high, so both outputs start each bit from y and the copy alike.
xboostswitchy fy eq boosty vss sg13_hv_nmos w=0.4u l=0.5u $ switch
xboostswitchh fh eq boosth vss sg13_hv_nmos w=0.4u l=0.5u $ matched to xboostswitchy
xboostsinky boosty bias vss vss sg13_hv_nmos w=4u l=4u $ four units, 200 nA, pulls fy down 1.2 V within eq
xboostsinkh boosth bias vss vss sg13_hv_nmos w=4u l=4u $ matched to xboostsinky
xfollowcapy fy vss cap_cmim w=5u l=5u $ 40 fF soaks up the kick, small enough to settle 0.2 us after cal_in rises
xfollowcaph fh vss cap_cmim w=5u l=5u $ matched to xfollowcapy

* StrongARM comparator, resets while lclk is low
xtail tail lclk vss vss sg13_hv_nmos w=0.6u l=0.5u $ clocked tail, weak so the inputs are kicked slowly
xiny diy fy tail vss sg13_hv_nmos w=1u l=0.5u $ input on the y follower, small gate charge
xinh dih fh tail vss sg13_hv_nmos w=1u l=0.5u $ matched to xiny
xcrossny outy outh diy vss sg13_hv_nmos w=0.6u l=0.5u $ cross-coupled pair
xcrossnh outh outy dih vss sg13_hv_nmos w=0.6u l=0.5u $ cross-coupled pair
xcrosspy outy outh vdda vdda sg13_hv_pmos w=0.6u l=0.5u $ cross-coupled pair
xcrossph outh outy vdda vdda sg13_hv_pmos w=0.6u l=0.5u $ cross-coupled pair
xresety outy lclk vdda vdda sg13_hv_pmos w=0.6u l=0.5u $ precharge
xreseth outh lclk vdda vdda sg13_hv_pmos w=0.6u l=0.5u $ precharge
xresetdy diy lclk vdda vdda sg13_hv_pmos w=0.6u l=0.5u $ precharge of the inner node
xresetdh dih lclk vdda vdda sg13_hv_pmos w=0.6u l=0.5u $ precharge of the inner node

* output buffers
* Equal inverters load outy and outh alike whatever the stored state, so the latch keeps no memory.
xbufyp sety outy vdda vdda sg13_hv_pmos w=0.8u l=1u $ logic inverter
xbufyn sety outy vss vss sg13_hv_nmos w=0.4u l=1u $ logic inverter
xbufhp seth outh vdda vdda sg13_hv_pmos w=0.8u l=1u $ logic inverter
xbufhn seth outh vss vss sg13_hv_nmos w=0.4u l=1u $ logic inverter

* SR latch holds comp between decisions
xsetp1 qb sety sq vdda sg13_hv_pmos w=1.6u l=1u $ nor of sety and q, stacked
xsetp2 sq q vdda vdda sg13_hv_pmos w=1.6u l=1u $ nor, stacked
xsetn1 qb sety vss vss sg13_hv_nmos w=0.4u l=1u $ nor
xsetn2 qb q vss vss sg13_hv_nmos w=0.4u l=1u $ nor
xrstp1 q seth rq vdda sg13_hv_pmos w=1.6u l=1u $ nor of seth and qb, stacked
xrstp2 rq qb vdda vdda sg13_hv_pmos w=1.6u l=1u $ nor, stacked
xrstn1 q seth vss vss sg13_hv_nmos w=0.4u l=1u $ nor
xrstn2 q qb vss vss sg13_hv_nmos w=0.4u l=1u $ nor
xcompp comp qb vdda vdda sg13_hv_pmos w=0.8u l=1u $ output inverter, comp high when y was above the copy
xcompn comp qb vss vss sg13_hv_nmos w=0.4u l=1u $ output inverter

* ilatch reference
* ilatch flows only while cal_in is high, so the block draws nothing after calibration.
xwatchswitch ilatch cal_in bias vss sg13_hv_nmos w=1u l=0.5u $ series switch on ilatch
xbias bias bias vss vss sg13_hv_nmos w=10u l=4u ng=10 $ ten units take the 0.5 uA
xbiasoff bias calb_in vss vss sg13_hv_nmos w=0.6u l=0.5u $ holds the mirrors off while cal_in is low

* watchdog ramp
* The ramp is precharged to VDDA and falls at 25 nA until the detector trips after about 4 us.
xrampsink ramp bias vss vss sg13_hv_nmos w=1u l=8u $ half unit, 25 nA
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
