pwl: slope added at VREF by each PWL cell, at the lowest and highest K code, with the real core loop
.include inc/analog.inc
* The threshold pin of each cell follows its divider tap, or sits 0.6 V above it to turn the cell
* off, as the selector vsel moves (0 both on, 1 cell 1 off, 2 cell 2 off, and steps of 0.25 in
* between). The pin is a gate, so the taps carry no bench load. The difference of VREF between
* the settings is the cell's own contribution.
* Each .dc sweeps vsel inside the temperature, from 30 C down to -40 C and from 30 C up to 125 C,
* and the halves are joined into vectors from -40 to 125 C. Every point then starts from its
* neighbour's solution. With collector clamps that the core once had, operating points found from
* scratch at -40 C, or with a cell's pin at VDDA, failed in ngspice at slow_cold and fast_hot.

xbias vdda 0 vddd icore iota iflat ipwl1 ipwl2 ilatch analog_ok bias_ok vg pc bias
xcore vdda 0 vg vref vb a vt1 vt2 cp cn icore lo lo lo lo lo lo lo lo gh gh gh gh gh gh gh gh lo bgcore
xpwl1 vdda 0 vg pc a vt1pin ipwl1 ks ks ks ks ks ksb ksb ksb ksb ksb pwl rfix=75k rlsb=9.68k
xpwl2 vdda 0 vg pc a vt2pin ipwl2 ks ks ks ks ks ksb ksb ksb ksb ksb pwl rfix=122.3k rlsb=12.24k
xota vdda 0 cp cn vref y x m iota iflat lo hi lo lo lo lo lo hi lo hi hi hi hi hi lo hi ota
xwa a 0 cparasitic c=30f
cload vref 0 5p
* latch watchdog current, which the latch opens after calibration
rilatch ilatch 0 1meg

vsel sel 0 dc 0
bpin1 vt1pin 0 v = v(vt1) + 0.6*(v(sel) < 1 ? v(sel) : 2 - v(sel))
bpin2 vt2pin 0 v = v(vt2) + 0.6*(v(sel) > 1 ? v(sel) - 1 : 0)

vsupply vdda 0 dc {vdd}
vdigital vddd 0 dc {vddd}

* static pins through 1 kOhm: K0 at 128, DAC at mid code with half low, loop closed
* The K codes' gates swing to the rail vg, as their shifters have it in the analog top cell.
vhigh high 0 dc {vdd}
rhigh high hi 1k
rlow lo 0 1k
rgatehigh vg gh 1k
vbit bit 0 dc 0
xupk vg vddd 0 bit ks ksb lsup

.nodeset v(vref)=1.2

.control
let first = 1
* Figures are kept in shell variables because each sweep opens a new plot.
foreach setting min max
  dc vsel 0 2 0.25 temp 30 -40 -5
  let down_vref = v(vref)
  let down_a = v(a)
  let down_vt1 = v(vt1)
  let down_vt2 = v(vt2)
  set downplot = $curplot
  dc vsel 0 2 0.25 temp 30 125 5
  let both = vector(34)
  let off1 = vector(34)
  let off2 = vector(34)
  let node_a = vector(34)
  let tap1 = vector(34)
  let tap2 = vector(34)
  * index k is -40 + 5k C, and each temperature holds nine settings
  let k = 0
  while k < 34
    if k < 14
      let j = 9*(14 - k)
      let both[k] = {$downplot}.down_vref[j]
      let off1[k] = {$downplot}.down_vref[j+4]
      let off2[k] = {$downplot}.down_vref[j+8]
      let node_a[k] = {$downplot}.down_a[j]
      let tap1[k] = {$downplot}.down_vt1[j]
      let tap2[k] = {$downplot}.down_vt2[j]
    else
      let j = 9*(k - 14)
      let both[k] = v(vref)[j]
      let off1[k] = v(vref)[j+4]
      let off2[k] = v(vref)[j+8]
      let node_a[k] = v(a)[j]
      let tap1[k] = v(vt1)[j]
      let tap2[k] = v(vt2)[j]
    end
    let k = k + 1
  end
  let logic = v(vddd)[0]
  set logic = $&logic
  let vref_27c = both[13] + 0.4*(both[14] - both[13])
  set vref_27c = $&vref_27c
  * knees, where node A crosses each threshold with both cells on
  let excess1 = node_a - tap1
  let excess2 = node_a - tap2
  let k = 0
  let t1 = 0
  let t2 = 0
  while k < 33
    if excess1[k] < 0 & excess1[k+1] >= 0
      let t1 = -40 + 5*k - 5*excess1[k]/(excess1[k+1] - excess1[k])
    end
    if excess2[k] < 0 & excess2[k+1] >= 0
      let t2 = -40 + 5*k - 5*excess2[k]/(excess2[k+1] - excess2[k])
    end
    let k = k + 1
  end
  * a knee that is never crossed stops the run on purpose with an unknown vector
  if t1 = 0
    let t1 = knee1_not_crossed
  end
  if t2 = 0
    let t2 = knee2_not_crossed
  end
  set t1 = $&t1
  set t2 = $&t2

  * cell 1's part, index 0 is -40 C, 8 is 0 C, 14 is 30 C, 23 is 75 C and 33 is 125 C
  let added1 = both - off1
  let s1 = (added1[33] - added1[14])/95*1e6
  let s1_low = (added1[23] - added1[14])/45*1e6
  let s1_high = (added1[33] - added1[23])/50*1e6
  let lin1 = (s1_high/s1_low - 1)*100
  let below1 = vecmax(abs(added1[0,8]))*1e6
  set s1 = $&s1
  set lin1 = $&lin1
  set below1 = $&below1

  * cell 2's part, index 18 is 50 C, 25 is 85 C and 29 is 105 C
  let added2 = both - off2
  let s2 = (added2[33] - added2[25])/40*1e6
  let s2_low = (added2[29] - added2[25])/20*1e6
  let s2_high = (added2[33] - added2[29])/20*1e6
  let lin2 = (s2_high/s2_low - 1)*100
  let below2 = vecmax(abs(added2[0,18]))*1e6
  set s2 = $&s2
  set lin2 = $&lin2
  set below2 = $&below2

  if first = 1
    echo "t1_c = $t1"
    echo "t2_c = $t2"
    echo "vref_27c_v = $vref_27c"
  end
  echo "slope1_{$setting}_uvk = $s1"
  echo "slope2_{$setting}_uvk = $s2"
  echo "lin1_{$setting}_pct = $lin1"
  echo "lin2_{$setting}_pct = $lin2"
  echo "below1_{$setting}_uv = $below1"
  echo "below2_{$setting}_uv = $below2"

  * all K bits high for the second pass
  alter vbit dc = $logic
  let first = 0
end
.endc
.end
