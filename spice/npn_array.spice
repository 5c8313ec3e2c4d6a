* npn13G2 4:32 array, 6 x 6 common centroid with a dummy ring, 8 x 8 in all
.subckt npn_array c1 c2 b e1 e2 vss

* Self-heating is off. A unit dissipates under 2 uW, far below 1 mK of rise, and the
* thermal node stalls ramps from zero current when cold.

* The kit draws the area of every npn13G2 instance on its own (about 10 % sigma), so each unit is
* its own Nx=1 instance. Four Q1 units against 32 Q2 units cut the ratio error to about 5 % sigma.

* row 1: D D D D D D D D
* Every terminal of a dummy is tied to vss
xd01 vss vss vss vss npn13G2 Nx=1 selft=0
xd02 vss vss vss vss npn13G2 Nx=1 selft=0
xd03 vss vss vss vss npn13G2 Nx=1 selft=0
xd04 vss vss vss vss npn13G2 Nx=1 selft=0
xd05 vss vss vss vss npn13G2 Nx=1 selft=0
xd06 vss vss vss vss npn13G2 Nx=1 selft=0
xd07 vss vss vss vss npn13G2 Nx=1 selft=0
xd08 vss vss vss vss npn13G2 Nx=1 selft=0

* row 2: D Q2 Q2 Q2 Q2 Q2 Q2 D
xd09 vss vss vss vss npn13G2 Nx=1 selft=0
xq2_1 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_2 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_3 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_4 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_5 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_6 c2 b e2 vss npn13G2 Nx=1 selft=0
xd10 vss vss vss vss npn13G2 Nx=1 selft=0

* row 3: D Q2 Q2 Q2 Q2 Q2 Q2 D
xd11 vss vss vss vss npn13G2 Nx=1 selft=0
xq2_7 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_8 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_9 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_10 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_11 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_12 c2 b e2 vss npn13G2 Nx=1 selft=0
xd12 vss vss vss vss npn13G2 Nx=1 selft=0

* row 4: D Q2 Q2 Q1 Q1 Q2 Q2 D
xd13 vss vss vss vss npn13G2 Nx=1 selft=0
xq2_13 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_14 c2 b e2 vss npn13G2 Nx=1 selft=0
xq1_1 c1 b e1 vss npn13G2 Nx=1 selft=0
xq1_2 c1 b e1 vss npn13G2 Nx=1 selft=0
xq2_15 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_16 c2 b e2 vss npn13G2 Nx=1 selft=0
xd14 vss vss vss vss npn13G2 Nx=1 selft=0

* row 5: D Q2 Q2 Q1 Q1 Q2 Q2 D
xd15 vss vss vss vss npn13G2 Nx=1 selft=0
xq2_17 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_18 c2 b e2 vss npn13G2 Nx=1 selft=0
xq1_3 c1 b e1 vss npn13G2 Nx=1 selft=0
xq1_4 c1 b e1 vss npn13G2 Nx=1 selft=0
xq2_19 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_20 c2 b e2 vss npn13G2 Nx=1 selft=0
xd16 vss vss vss vss npn13G2 Nx=1 selft=0

* row 6: D Q2 Q2 Q2 Q2 Q2 Q2 D
xd17 vss vss vss vss npn13G2 Nx=1 selft=0
xq2_21 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_22 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_23 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_24 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_25 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_26 c2 b e2 vss npn13G2 Nx=1 selft=0
xd18 vss vss vss vss npn13G2 Nx=1 selft=0

* row 7: D Q2 Q2 Q2 Q2 Q2 Q2 D
xd19 vss vss vss vss npn13G2 Nx=1 selft=0
xq2_27 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_28 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_29 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_30 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_31 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_32 c2 b e2 vss npn13G2 Nx=1 selft=0
xd20 vss vss vss vss npn13G2 Nx=1 selft=0

* row 8: D D D D D D D D
xd21 vss vss vss vss npn13G2 Nx=1 selft=0
xd22 vss vss vss vss npn13G2 Nx=1 selft=0
xd23 vss vss vss vss npn13G2 Nx=1 selft=0
xd24 vss vss vss vss npn13G2 Nx=1 selft=0
xd25 vss vss vss vss npn13G2 Nx=1 selft=0
xd26 vss vss vss vss npn13G2 Nx=1 selft=0
xd27 vss vss vss vss npn13G2 Nx=1 selft=0
xd28 vss vss vss vss npn13G2 Nx=1 selft=0

.ends npn_array
