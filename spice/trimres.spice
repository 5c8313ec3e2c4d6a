* One switched rppd segment, chained by the parent into a binary trim
.subckt trimres a b bit bitb vg vss r=1k rw=1u wn=1u wp=0.5u lsw=0.5u ng=1

* The length drops the two contact heads (about 74 ohm um together) so that r is the
* segment's own value. 256 ohm/sq sits a little under the kit's nominal 260: a DC op at tt and
* 27 C gave segments 0.3 % (154.88k, 0.5 um wide) to 1.1 % (1800, 2 um wide) above r. The trim
* search takes up the absolute error.
xr a b vss rppd w={rw} l={(r - 7.4e-5/rw)*(rw + 6e-9)/256}  $ segment, in while bit is high

* The parent scales wn with 1/r so that every switch has the same Ron/r and the weights stay binary.
* The gates swing between VSS and the rail vg, and the PMOS well sits on vg too, so that no part
* of the on-resistance follows VDDA.
xmn a bitb b vss sg13_hv_nmos w={wn} l={lsw} ng={ng} $ shorts the segment while bit is low
xmp a bit b vg sg13_hv_pmos w={wp} l={lsw}           $ PMOS half for segments that sit high

.ends trimres
