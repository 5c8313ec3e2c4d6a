* npn13G2 1:8 array, 3 x 3 common centroid with a dummy ring
.subckt npn_array c1 c2 b e1 e2 vss

* Self-heating is off. A unit dissipates about 2 uW, far below 1 mK of rise, and the
* thermal node stalls ramps from zero current when cold.

* row 1: Q2 Q2 Q2
xq2_1 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_2 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_3 c2 b e2 vss npn13G2 Nx=1 selft=0

* row 2: Q2 Q1 Q2, Q1 in the centre
xq2_4 c2 b e2 vss npn13G2 Nx=1 selft=0
xq1 c1 b e1 vss npn13G2 Nx=1 selft=0
xq2_5 c2 b e2 vss npn13G2 Nx=1 selft=0

* row 3: Q2 Q2 Q2
xq2_6 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_7 c2 b e2 vss npn13G2 Nx=1 selft=0
xq2_8 c2 b e2 vss npn13G2 Nx=1 selft=0

* dummy ring, 16 units around the 3 x 3
* Every terminal of a dummy is tied to vss
xd01 vss vss vss vss npn13G2 Nx=1 selft=0
xd02 vss vss vss vss npn13G2 Nx=1 selft=0
xd03 vss vss vss vss npn13G2 Nx=1 selft=0
xd04 vss vss vss vss npn13G2 Nx=1 selft=0
xd05 vss vss vss vss npn13G2 Nx=1 selft=0
xd06 vss vss vss vss npn13G2 Nx=1 selft=0
xd07 vss vss vss vss npn13G2 Nx=1 selft=0
xd08 vss vss vss vss npn13G2 Nx=1 selft=0
xd09 vss vss vss vss npn13G2 Nx=1 selft=0
xd10 vss vss vss vss npn13G2 Nx=1 selft=0
xd11 vss vss vss vss npn13G2 Nx=1 selft=0
xd12 vss vss vss vss npn13G2 Nx=1 selft=0
xd13 vss vss vss vss npn13G2 Nx=1 selft=0
xd14 vss vss vss vss npn13G2 Nx=1 selft=0
xd15 vss vss vss vss npn13G2 Nx=1 selft=0
xd16 vss vss vss vss npn13G2 Nx=1 selft=0

.ends npn_array
