* Self-biased PTAT current bias with start-up, cascoded outputs and analog_ok
.subckt bias vdda vss vddd icore iota iflat ipwl1 ipwl2 ilatch analog_ok bias_ok vg pc

* PTAT loop, I = n VT ln(8) / rptat
xmn1 vn vn vss vss sg13_hv_nmos w=20u l=2u    $ 1 uA deep in weak inversion
xmn2_1 n2 vn ns vss sg13_hv_nmos w=20u l=2u   $ 8 units against xmn1 for ln(8)
xmn2_2 n2 vn ns vss sg13_hv_nmos w=20u l=2u   $ 8 units against xmn1 for ln(8)
xmn2_3 n2 vn ns vss sg13_hv_nmos w=20u l=2u   $ 8 units against xmn1 for ln(8)
xmn2_4 n2 vn ns vss sg13_hv_nmos w=20u l=2u   $ 8 units against xmn1 for ln(8)
xmn2_5 n2 vn ns vss sg13_hv_nmos w=20u l=2u   $ 8 units against xmn1 for ln(8)
xmn2_6 n2 vn ns vss sg13_hv_nmos w=20u l=2u   $ 8 units against xmn1 for ln(8)
xmn2_7 n2 vn ns vss sg13_hv_nmos w=20u l=2u   $ 8 units against xmn1 for ln(8)
xmn2_8 n2 vn ns vss sg13_hv_nmos w=20u l=2u   $ 8 units against xmn1 for ln(8)
xrptat ns vss vss rppd w=1u l=244u            $ 62.7 kOhm, sets 1 uA at 27 C

* NMOS cascodes of the PTAT pair
* Without them the drain of xmn2 follows VDDA, and its DIBL in weak inversion moved every output
* current by 2.3 to 3.7 % from 2.7 to 3.6 V. The stacked diode puts n2 at vn, so both halves of
* the pair see the same drain voltage, which no longer depends on VDDA.
xmn1c vnc vnc vn vss sg13_hv_nmos w=20u l=2u  $ diode on xmn1, same size as xmn2c
xmn2c pc vnc n2 vss sg13_hv_nmos w=20u l=2u   $ cascode of the 8 units, at the unit current

xmpa na pp vdda vdda sg13_hv_pmos w=8u l=4u   $ unit mirror, 1 uA, L=4u for output resistance
xmpca vnc pc na vdda sg13_hv_pmos w=8u l=1u   $ cascode
xmpb nb pp vdda vdda sg13_hv_pmos w=8u l=4u   $ unit mirror, 1 uA
xmpcb pp pc nb vdda sg13_hv_pmos w=8u l=1u    $ cascode of the diode side
xrcas pp pc vss rppd w=1u l=800u              $ 200 kOhm, 0.2 V cascode step keeps the mirror saturated

* start-up
* The pull-up is an always-on long PMOS of about 0.2 uA. When the loop is off,
* start pulls the cascode gate line down until vn rises and xmsen takes start low again.
* One 200u device, the same W/L as the two 100u halves it replaces: their midpoint was
* held only through the two long channels, and during power-up, with the channels
* barely conducting, ngspice drove it to -14 V and stopped.
xmpu start vss vdda vdda sg13_hv_pmos w=0.5u l=200u $ weak pull-up, about 0.2 uA
xmsen start vn vss vss sg13_hv_nmos w=20u l=1u     $ loop running: sinks the pull-up
xmkick pc start vss vss sg13_hv_nmos w=1u l=2u     $ kicks the loop, off once start is low

* PTAT outputs
xmoc1 oc1 pp vdda vdda sg13_hv_pmos w=8u l=4u  $ icore, 1 unit
xmocc icore pc oc1 vdda sg13_hv_pmos w=8u l=1u $ cascode
xmoo1 oo1 pp vdda vdda sg13_hv_pmos w=8u l=4u  $ iota, 1 unit
xmooc iota pc oo1 vdda sg13_hv_pmos w=8u l=1u  $ cascode
xmol1 ol1 pp vdda vdda sg13_hv_pmos w=4u l=4u  $ ilatch, half unit
xmolc ilatch pc ol1 vdda sg13_hv_pmos w=4u l=1u $ cascode
xmop1 op1 pp vdda vdda sg13_hv_pmos w=32u l=4u ng=4 $ ipwl1, 4 units
xmop1c ipwl1 pc op1 vdda sg13_hv_pmos w=32u l=1u ng=4 $ cascode
xmop2 op2 pp vdda vdda sg13_hv_pmos w=32u l=4u ng=4 $ ipwl2, 4 units
xmop2c ipwl2 pc op2 vdda sg13_hv_pmos w=32u l=1u ng=4 $ cascode

* flat current: PTAT part plus VGS/R part
xmfx fx pp vdda vdda sg13_hv_pmos w=2u l=4u    $ quarter unit into the VGS reference
xmfxc gx pc fx vdda sg13_hv_pmos w=2u l=1u     $ cascode
xmvgs gx vgx vss vss sg13_hv_nmos w=4u l=4u    $ 0.25 uA, its VGS sets the flat share
xmfol dv gx vgx vss sg13_hv_nmos w=4u l=1u     $ follower puts VGS across xrvgs
xrvgs vgx vss vss rppd w=0.5u l=1900u         $ 960 kOhm, VGS/R share of about 0.64 uA at 27 C
xmvd dv dv vdda vdda sg13_hv_pmos w=8u l=4u    $ collects the VGS/R current
xcgx gx vss cap_cmim w=5u l=5u                  $ compensates the local VGS loop
xmfv of1 dv vdda vdda sg13_hv_pmos w=8u l=4u   $ VGS/R share of iflat, 1:1
xmfp of1 pp vdda vdda sg13_hv_pmos w=2.9u l=4u $ PTAT share of iflat, 0.36 uA, sized for the flattest sum
xmfc iflat pc of1 vdda sg13_hv_pmos w=8u l=1u  $ cascode

* VDDA detector, rising threshold about 2.35 V with 70 mV of hysteresis
* The half-unit copy feeds a PMOS diode, a PTAT drop and an NMOS diode. Below the threshold it
* leaves saturation and its current falls under the 0.4 unit reference.
xmla lv1 pp vdda vdda sg13_hv_pmos w=4u l=4u   $ half unit, drops out when VDDA is low
xmlp lv2 lv2 lv1 lv1 sg13_hv_pmos w=8u l=2u    $ PMOS diode of the stack
xrlvl lv2 lv3 vss rppd w=0.5u l=4500u         $ 2.25 MOhm, its PTAT drop cancels the diode TC
xrhys lv3 lv4 vss rppd w=0.5u l=400u          $ 200 kOhm hysteresis segment
xmhys lv3 analog_ok lv4 vss sg13_hv_nmos w=1u l=1u $ shorts xrhys while analog_ok is high
xmln lv4 lv4 vss vss sg13_hv_nmos w=4u l=2u    $ NMOS diode of the stack
xmlc vdda_low lv4 vss vss sg13_hv_nmos w=4u l=2u $ copy of the stack current
xmlr vdda_low pp vdda vdda sg13_hv_pmos w=3.2u l=4u $ 0.4 unit reference, trips at 80 percent of the stack current
xmlf vdda_low run vdda vdda sg13_hv_pmos w=1u l=1u $ forces vdda_low high while the loop is off

* VDDD detector, rising threshold about 0.99 V with 50 mV of hysteresis
xmdr vddd_low pp vdda vdda sg13_hv_pmos w=2u l=4u $ quarter unit reference
xmdn vddd_low vddd dd1 vss sg13_hv_nmos w=1u l=2u $ compares VDDD with VGS plus a PTAT drop
xrdd dd1 dd2 vss rppd w=0.5u l=1580u          $ 790 kOhm PTAT drop, flattens the VGS threshold
xrddh dd2 vss vss rppd w=0.5u l=320u          $ 160 kOhm hysteresis segment
xmddh dd2 analog_ok vss vss sg13_hv_nmos w=1u l=1u $ shorts xrddh while analog_ok is high
xmdf vddd_low run vdda vdda sg13_hv_pmos w=1u l=1u $ forces vddd_low high while the loop is off

* output logic, analog_ok = not (start or vdda_low or vddd_low)
xmrn run start vss vss sg13_hv_nmos w=1u l=1u $ inverter, run is high once the loop conducts
xmrp run start vdda vdda sg13_hv_pmos w=1u l=1u $ inverter, slow edges are fine here
xmon1 okr start vss vss sg13_hv_nmos w=1u l=1u $ three-input NOR, any term low pulls okr down
xmon2 okr vdda_low vss vss sg13_hv_nmos w=1u l=1u $ NOR input
xmon3 okr vddd_low vss vss sg13_hv_nmos w=1u l=1u $ NOR input
xmop_1 okr1 start vdda vdda sg13_hv_pmos w=3u l=1u $ three in series, so three times wider
xmop_2 okr2 vdda_low okr1 vdda sg13_hv_pmos w=3u l=1u $ series PMOS of the NOR
xmop_3 okr vddd_low okr2 vdda sg13_hv_pmos w=3u l=1u $ series PMOS of the NOR
xmbn1 okrb okr vss vss sg13_hv_nmos w=1u l=1u $ buffer
xmbp1 okrb okr vdda vdda sg13_hv_pmos w=2u l=1u $ twice the NMOS for a mid-rail threshold
xmbn2 analog_ok okrb vss vss sg13_hv_nmos w=1u l=1u $ drives the down-shifter and its wire
xmbp2 analog_ok okrb vdda vdda sg13_hv_pmos w=2u l=1u $ twice the NMOS

* bias_ok = not (start or vdda_low), the reference's own power-good
* It leaves VDDD out, so a loss of the logic supply never drops VREF.
xmgn1 gokr start vss vss sg13_hv_nmos w=1u l=1u $ two-input NOR
xmgn2 gokr vdda_low vss vss sg13_hv_nmos w=1u l=1u $ NOR input
xmgp_1 gokr1 start vdda vdda sg13_hv_pmos w=2u l=1u $ two in series, so twice as wide
xmgp_2 gokr vdda_low gokr1 vdda sg13_hv_pmos w=2u l=1u $ series PMOS of the NOR
xmgbn1 gokrb gokr vss vss sg13_hv_nmos w=1u l=1u $ buffer
xmgbp1 gokrb gokr vdda vdda sg13_hv_pmos w=2u l=1u
xmgbn2 bias_ok gokrb vss vss sg13_hv_nmos w=1u l=1u
xmgbp2 bias_ok gokrb vdda vdda sg13_hv_pmos w=2u l=1u

* gate rail of the trim switches
* The trim switches' gates swing between VSS and vg, which does not follow VDDA, so that their
* on-resistance and with it R4 and the PWL degeneration do not either. A copy of iflat into an
* rppd sets vset near 1.2 V, a VGS-based part plus a PTAT part, both ratios of rppd. vg is
* vset times 1.75, regulated by a pair against the divider tap vt and a PMOS pass device,
* whose own pole is on vg with the switch gates as its capacitance. The bias loop overshoots
* when it starts, and vg with it, so the tap side of the pair sinks from vg: vg then comes down
* at the tail current and not through the divider's 1.75 MOhm alone.
* vset is not taken from VREF. Through the switches that closes a second loop around the
* amplifier, and the loop bench read 44.7 dB of loop gain instead of 82 dB, with a resonance
* near 20 kHz.
xmvv ov dv vdda vdda sg13_hv_pmos w=8u l=4u     $ as xmfv, the VGS/R share
xmvp ov pp vdda vdda sg13_hv_pmos w=2.9u l=4u   $ as xmfp, the PTAT share
xmvc vset pc ov vdda sg13_hv_pmos w=8u l=1u     $ cascode
xrvset vset vss vss rppd w=0.5u l=2308u         $ 1.2 MOhm, vset about 1.2 V at 1 uA
xmgts gts vn vss vss sg13_hv_nmos w=10u l=2u    $ tail, half of xmn1, 0.5 uA PTAT
xmgtc gt vnc gts vss sg13_hv_nmos w=10u l=2u    $ cascode of the tail
xmga gd vset gt vss sg13_hv_nmos w=4u l=4u      $ pair on vset
xmgb vg vt gt vss sg13_hv_nmos w=4u l=4u        $ pair on the tap, sinks from vg, so a high vg comes down at the tail current
xmgd gd gd vdda vdda sg13_hv_pmos w=2u l=4u     $ diode
xmgp og gd vdda vdda sg13_hv_pmos w=12u l=4u    $ six times xmgd, 1.2 uA for the divider and 0.25 uA for xmgb with the pair balanced
xmgc vg pc og vdda sg13_hv_pmos w=12u l=1u      $ cascode, so the pass current does not follow VDDA
xrtop vg vt vss rhigh w=0.5u l=276u             $ 0.75 MOhm, its ratio to xrbot alone sets vg
xrbot vt vss vss rhigh w=0.5u l=368u            $ 1 MOhm
.ends bias
