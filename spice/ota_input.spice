* faitrim error amplifier input pair and offset trim DAC

.subckt ota_input vdda vss inp inn tail y m iflat d_0 d_1 d_2 d_3 d_4 d_5 half db_0 db_1 db_2 db_3 db_4 db_5 halfb

* input pair
xinp y inp tail vss sg13_hv_nmos w=40u l=2u ng=4 $ weak inversion at 1 uA, 80 um2 for a 1.6 mV offset sigma
xinn m inn tail vss sg13_hv_nmos w=40u l=2u ng=4 $ matched to xinp

* flat reference
xref iflat iflat vss vss sg13_hv_nmos w=20u l=8u ng=10 $ 10 units of 2u/8u take iflat
xsink n1 iflat vss vss sg13_hv_nmos w=6u l=8u ng=3 $ 3 units, the 0.3 uA ladder current sets the LSB
xgatesink vg iflat vss vss sg13_hv_nmos w=2u l=8u $ one unit, 0.1 uA for the ladder gate
xgate vg vg vdda vdda sg13_hv_pmos w=2u l=10u $ gate one PMOS drop below VDDA keeps every leg saturated

* current divider ladder
* An M-2M ladder with one common gate halves the current at every node in any inversion level.
* Each series element is two 2u/20u devices and each leg four. The units are long so that they run
* in strong inversion, and large so that the worst DNL stays under half an LSB.
xs1a n2 vg s1 vss sg13_hv_nmos w=2u l=20u $ series element
xs1b s1 vg n1 vss sg13_hv_nmos w=2u l=20u $ series element
xs2a n3 vg s2 vss sg13_hv_nmos w=2u l=20u $ series element
xs2b s2 vg n2 vss sg13_hv_nmos w=2u l=20u $ series element
xs3a n4 vg s3 vss sg13_hv_nmos w=2u l=20u $ series element
xs3b s3 vg n3 vss sg13_hv_nmos w=2u l=20u $ series element
xs4a n5 vg s4 vss sg13_hv_nmos w=2u l=20u $ series element
xs4b s4 vg n4 vss sg13_hv_nmos w=2u l=20u $ series element
xs5a n6 vg s5 vss sg13_hv_nmos w=2u l=20u $ series element
xs5b s5 vg n5 vss sg13_hv_nmos w=2u l=20u $ series element
xs6a n7 vg s6 vss sg13_hv_nmos w=2u l=20u $ series element
xs6b s6 vg n6 vss sg13_hv_nmos w=2u l=20u $ series element

xl5a l5 vg l5a vss sg13_hv_nmos w=2u l=20u $ leg of bit 5, half the ladder current
xl5b l5a vg l5b vss sg13_hv_nmos w=2u l=20u $ leg element
xl5c l5b vg l5c vss sg13_hv_nmos w=2u l=20u $ leg element
xl5d l5c vg n1 vss sg13_hv_nmos w=2u l=20u $ leg element

xl4a l4 vg l4a vss sg13_hv_nmos w=2u l=20u $ leg of bit 4
xl4b l4a vg l4b vss sg13_hv_nmos w=2u l=20u $ leg element
xl4c l4b vg l4c vss sg13_hv_nmos w=2u l=20u $ leg element
xl4d l4c vg n2 vss sg13_hv_nmos w=2u l=20u $ leg element

xl3a l3 vg l3a vss sg13_hv_nmos w=2u l=20u $ leg of bit 3
xl3b l3a vg l3b vss sg13_hv_nmos w=2u l=20u $ leg element
xl3c l3b vg l3c vss sg13_hv_nmos w=2u l=20u $ leg element
xl3d l3c vg n3 vss sg13_hv_nmos w=2u l=20u $ leg element

xl2a l2 vg l2a vss sg13_hv_nmos w=2u l=20u $ leg of bit 2
xl2b l2a vg l2b vss sg13_hv_nmos w=2u l=20u $ leg element
xl2c l2b vg l2c vss sg13_hv_nmos w=2u l=20u $ leg element
xl2d l2c vg n4 vss sg13_hv_nmos w=2u l=20u $ leg element

xl1a l1 vg l1a vss sg13_hv_nmos w=2u l=20u $ leg of bit 1
xl1b l1a vg l1b vss sg13_hv_nmos w=2u l=20u $ leg element
xl1c l1b vg l1c vss sg13_hv_nmos w=2u l=20u $ leg element
xl1d l1c vg n5 vss sg13_hv_nmos w=2u l=20u $ leg element

xl0a l0 vg l0a vss sg13_hv_nmos w=2u l=20u $ leg of bit 0, I/64
xl0b l0a vg l0b vss sg13_hv_nmos w=2u l=20u $ leg element
xl0c l0b vg l0c vss sg13_hv_nmos w=2u l=20u $ leg element
xl0d l0c vg n6 vss sg13_hv_nmos w=2u l=20u $ leg element

xlhalfa lhalf vg lhalfa vss sg13_hv_nmos w=2u l=20u $ leg of half unit, I/128
xlhalfb lhalfa vg lhalfb vss sg13_hv_nmos w=2u l=20u $ leg element
xlhalfc lhalfb vg lhalfc vss sg13_hv_nmos w=2u l=20u $ leg element
xlhalfd lhalfc vg n7 vss sg13_hv_nmos w=2u l=20u $ leg element

xlenda lend vg lenda vss sg13_hv_nmos w=2u l=20u $ leg of termination, I/128
xlendb lenda vg lendb vss sg13_hv_nmos w=2u l=20u $ leg element
xlendc lendb vg lendc vss sg13_hv_nmos w=2u l=20u $ leg element
xlendd lendc vg n7 vss sg13_hv_nmos w=2u l=20u $ leg element

* steering switches
* A y switch conducts while its bit is high, so a higher code sinks more from y and moves y down.
* Each y switch is a transmission gate. A PMOS alone, with its well at VDDA, stops conducting when
* y swings 0.5 V down during a search at 2.7 V. Its leg then starves, and the ladder's nodes take
* microseconds to recover, well into the next decision.
xy5 y db_5 l5 vdda sg13_hv_pmos w=0.6u l=0.5u $ minimum charge, 150 nA at most
xy5n y d_5 l5 vss sg13_hv_nmos w=0.6u l=0.5u $ conducts when y is low
xm5 m d_5 l5 vdda sg13_hv_pmos w=0.6u l=0.5u $ as xy5
xy4 y db_4 l4 vdda sg13_hv_pmos w=0.6u l=0.5u $ as xy5
xy4n y d_4 l4 vss sg13_hv_nmos w=0.6u l=0.5u $ as xy5n
xm4 m d_4 l4 vdda sg13_hv_pmos w=0.6u l=0.5u $ as xy5
xy3 y db_3 l3 vdda sg13_hv_pmos w=0.6u l=0.5u $ as xy5
xy3n y d_3 l3 vss sg13_hv_nmos w=0.6u l=0.5u $ as xy5n
xm3 m d_3 l3 vdda sg13_hv_pmos w=0.6u l=0.5u $ as xy5
xy2 y db_2 l2 vdda sg13_hv_pmos w=0.6u l=0.5u $ as xy5
xy2n y d_2 l2 vss sg13_hv_nmos w=0.6u l=0.5u $ as xy5n
xm2 m d_2 l2 vdda sg13_hv_pmos w=0.6u l=0.5u $ as xy5
xy1 y db_1 l1 vdda sg13_hv_pmos w=0.6u l=0.5u $ as xy5
xy1n y d_1 l1 vss sg13_hv_nmos w=0.6u l=0.5u $ as xy5n
xm1 m d_1 l1 vdda sg13_hv_pmos w=0.6u l=0.5u $ as xy5
xy0 y db_0 l0 vdda sg13_hv_pmos w=0.6u l=0.5u $ as xy5
xy0n y d_0 l0 vss sg13_hv_nmos w=0.6u l=0.5u $ as xy5n
xm0 m d_0 l0 vdda sg13_hv_pmos w=0.6u l=0.5u $ as xy5
xyhalf y half lhalf vdda sg13_hv_pmos w=0.6u l=0.5u $ half low adds half an LSB
xyhalfn y halfb lhalf vss sg13_hv_nmos w=0.6u l=0.5u $ as xy5n
xmhalf m halfb lhalf vdda sg13_hv_pmos w=0.6u l=0.5u $ as xy5
xmend m vss lend vdda sg13_hv_pmos w=0.6u l=0.5u $ always on, gives the termination the same drop

.ends ota_input
