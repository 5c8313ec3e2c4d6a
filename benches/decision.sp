faitrim calibration comparator: decision threshold against the amplifier's own null, in trim LSB
.include inc/analog.inc

* supply and bias stand-ins
vsupply vdda 0 {vdd}
* These sources stand in for the bias block: iota is PTAT, iflat is flat, ilatch is PTAT through
* a PMOS mirror as in the latch bench.
biota vdda iota i=1u*(temper+273.15)/300.15
biflat vdda iflat i=1u
bilatchref ilatchref 0 i=0.5u*(temper+273.15)/300.15
xilatchref ilatchref ilatchref vdda vdda sg13_hv_pmos w=2u l=4u
xilatchout ilatch ilatchref vdda vdda sg13_hv_pmos w=2u l=4u
.nodeset v(ilatchref)={vdd-0.9}

* loop fixture as in the dac bench
vcp cpsource 0 {vdd-0.6}
rcp cpsource cp 1k
vshift cnsource vref {vdd-1.8}
rcn cnsource cn 1k
rdivider vref 0 600k
.nodeset v(vref)=1.2 v(iota)=0.7 v(iflat)=0.65 v(x)={vdd-0.85} v(y)={vdd-0.85} v(m)={vdd-0.85}
cload vref 0 5p
xwy y 0 cparasitic c=10f
xwx x 0 cparasitic c=10f

* FSM timing at 2 MHz
* The loop is closed until tstart. Then come two bits of 2 us each, as the FSM runs them: eq for
* the first 250 ns, lclk from 1.5 us to the end of the bit, code and lclk change on the same edge.
* The first bit is at code 0 or 63 (set by vhistory), so y swings to one side before the decision
* bit at the code under test.
.param tstart=1u tbit=2u teq=250n tlclk=1.5u tedge=5n
.param tdecide={tstart+tbit}
.param code=32
vcalin calinsource 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd})
rcalin calinsource cal_in 1k
vcalbin calbinsource 0 pwl(0 {vdd} {tstart} {vdd} {tstart+tedge} 0)
rcalbin calbinsource calb_in 1k
veq eqsource 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+teq} {vdd} {tstart+teq+tedge} 0
+ {tdecide} 0 {tdecide+tedge} {vdd} {tdecide+teq} {vdd} {tdecide+teq+tedge} 0)
req eqsource eq 1k
vlclk lclksource 0 pwl(0 0 {tstart+tlclk} 0 {tstart+tlclk+tedge} {vdd} {tdecide} {vdd} {tdecide+tedge} 0
+ {tdecide+tlclk} 0 {tdecide+tlclk+tedge} {vdd})
rlclk lclksource lclk 1k

* trim code
* Each bit is the held code before tstart (vheld, altered for the operating points), the history
* code in the first bit and the code under test after tdecide.
vwindowheld windowheld 0 pwl(0 1 {tstart} 1 {tstart+tedge} 0)
vwindowfirst windowfirst 0 pwl(0 0 {tstart} 0 {tstart+tedge} 1 {tdecide} 1 {tdecide+tedge} 0)
vwindowdecide windowdecide 0 pwl(0 0 {tdecide} 0 {tdecide+tedge} 1)
vhistory history 0 dc 0
.func codebit(c, i) {floor(c/2**i) - 2*floor(c/2**(i+1))}
vheld0 held0 0 dc {codebit(code, 0)}
vheld1 held1 0 dc {codebit(code, 1)}
vheld2 held2 0 dc {codebit(code, 2)}
vheld3 held3 0 dc {codebit(code, 3)}
vheld4 held4 0 dc {codebit(code, 4)}
vheld5 held5 0 dc {codebit(code, 5)}
bd0 d0source 0 v={vdd}*(v(held0)*v(windowheld) + v(history)*v(windowfirst) + {codebit(code, 0)}*v(windowdecide))
bd1 d1source 0 v={vdd}*(v(held1)*v(windowheld) + v(history)*v(windowfirst) + {codebit(code, 1)}*v(windowdecide))
bd2 d2source 0 v={vdd}*(v(held2)*v(windowheld) + v(history)*v(windowfirst) + {codebit(code, 2)}*v(windowdecide))
bd3 d3source 0 v={vdd}*(v(held3)*v(windowheld) + v(history)*v(windowfirst) + {codebit(code, 3)}*v(windowdecide))
bd4 d4source 0 v={vdd}*(v(held4)*v(windowheld) + v(history)*v(windowfirst) + {codebit(code, 4)}*v(windowdecide))
bd5 d5source 0 v={vdd}*(v(held5)*v(windowheld) + v(history)*v(windowfirst) + {codebit(code, 5)}*v(windowdecide))
bdb0 db0source 0 v={vdd}-v(d0source)
bdb1 db1source 0 v={vdd}-v(d1source)
bdb2 db2source 0 v={vdd}-v(d2source)
bdb3 db3source 0 v={vdd}-v(d3source)
bdb4 db4source 0 v={vdd}-v(d4source)
bdb5 db5source 0 v={vdd}-v(d5source)
vhalfheld halfheld 0 dc 0
bhalf halfsource 0 v={vdd}*min(1, v(halfheld) + v(windowfirst) + v(windowdecide))
bhalfb halfbsource 0 v={vdd}-v(halfsource)
rhalf halfsource half 1k
rhalfb halfbsource halfb 1k
rd0 d0source d_0 1k
rd1 d1source d_1 1k
rd2 d2source d_2 1k
rd3 d3source d_3 1k
rd4 d4source d_4 1k
rd5 d5source d_5 1k
rdb0 db0source db_0 1k
rdb1 db1source db_1 1k
rdb2 db2source db_2 1k
rdb3 db3source db_3 1k
rdb4 db4source db_4 1k
rdb5 db5source db_5 1k

* outputs loaded as by the level shifters
ccomp comp 0 10f
ctrip trip 0 10f

xota vdda 0 cp cn vref y x m iota iflat cal calb d_0 d_1 d_2 d_3 d_4 d_5 half db_0 db_1 db_2 db_3 db_4 db_5 halfb ota
xlatch vdda 0 y m cal_in calb_in eq lclk ilatch cal calb comp trip latch

.control
* Sparse 1.3: with KLU the operating points of some samples failed in every fallback
option sparse
save cp cn comp
let high = @vsupply[dc]
let delvto_own = @n.xota.xloady.nsg13_hv_pmos[delvto]
let code0 = @vheld0[dc]
let code1 = @vheld1[dc]
let code2 = @vheld2[dc]
let code3 = @vheld3[dc]
let code4 = @vheld4[dc]
let code5 = @vheld5[dc]

* trim LSB from the ends of the range, search state (half high)
* Values cross from each analysis to the constants plot through variables, where the search
* keeps its state.
alter vhalfheld dc = 1
alter vheld0 dc = 0
alter vheld1 dc = 0
alter vheld2 dc = 0
alter vheld3 dc = 0
alter vheld4 dc = 0
alter vheld5 dc = 0
op
let value = v(cp) - v(cn)
set value = "$&value"
destroy
setplot const
let vos_low = $value
alter vheld0 dc = 1
alter vheld1 dc = 1
alter vheld2 dc = 1
alter vheld3 dc = 1
alter vheld4 dc = 1
alter vheld5 dc = 1
op
let value = v(cp) - v(cn)
set value = "$&value"
destroy
setplot const
let vos_high = $value
let lsb = abs(vos_low - vos_high) / 63

* null at the code under test
* The threshold of the first stage's y-side load (xloady in ota.spice) is the test input: it is not
* drawn, so it has the same name on the schematic and the drawn core. The shift that brings the
* closed loop to zero input offset is where an ideal comparator would flip, because stage 1 then
* gives y no current. Shifts are turned into input offset through the measured slope.
alter vheld0 dc = code0
alter vheld1 dc = code1
alter vheld2 dc = code2
alter vheld3 dc = code3
alter vheld4 dc = code4
alter vheld5 dc = code5
op
let value = v(cp) - v(cn)
set value = "$&value"
destroy
setplot const
let vos_code = $value
let probe = 1m
alter @n.xota.xloady.nsg13_hv_pmos[delvto] = delvto_own + probe
op
let value = v(cp) - v(cn)
set value = "$&value"
destroy
setplot const
let slope = ($value - vos_code) / probe
let shift_null = -vos_code / slope
* one trim LSB as a threshold shift of the load
let lsb_shift = lsb / abs(slope)
* ngspice only warns when alter names no device, so the shift is read back
let moved = @n.xota.xloady.nsg13_hv_pmos[delvto] - delvto_own
if abs(moved - probe) gt 1e-9
  echo "error: the threshold shift did not reach xloady"
  quit 1
end

* back to the closed loop on mid code with half low before tstart, as after reset
alter vhalfheld dc = 0
alter vheld0 dc = 0
alter vheld1 dc = 0
alter vheld2 dc = 0
alter vheld3 dc = 0
alter vheld4 dc = 0
alter vheld5 dc = 1

* flip point after each history
* Bisection on the threshold shift, started 2 LSB either side of the null. The span doubles up to
* 32 LSB while both ends decide alike, and a threshold beyond that is printed as 64 LSB.
let errors = vector(2)
let history_value = 0
while history_value < 2
  alter vhistory dc = history_value
  let span = 2 * lsb_shift
  let bracketed = 0
  while bracketed = 0
    alter @n.xota.xloady.nsg13_hv_pmos[delvto] = delvto_own + shift_null - span
    tran 10n 4.95u
    let value = v(comp)[length(v(comp)) - 1]
    set value = "$&value"
    destroy
    setplot const
    let decision_low = $value gt high / 2
    alter @n.xota.xloady.nsg13_hv_pmos[delvto] = delvto_own + shift_null + span
    tran 10n 4.95u
    let value = v(comp)[length(v(comp)) - 1]
    set value = "$&value"
    destroy
    setplot const
    let decision_high = $value gt high / 2
    if decision_low ne decision_high
      let bracketed = 1
    else
      if span gt 20 * lsb_shift
        let bracketed = 2
      else
        let span = span * 2
      end
    end
  end
  if bracketed = 2
    let errors[history_value] = 64
  else
    let low = shift_null - span
    let top = shift_null + span
    let step = 0
    while step < 7
      let middle = (low + top) / 2
      alter @n.xota.xloady.nsg13_hv_pmos[delvto] = delvto_own + middle
      tran 10n 4.95u
      let value = v(comp)[length(v(comp)) - 1]
      set value = "$&value"
      destroy
      setplot const
      let decision = $value gt high / 2
      if decision = decision_low
        let low = middle
      else
        let top = middle
      end
      let step = step + 1
    end
    let errors[history_value] = ((low + top) / 2 - shift_null) / lsb_shift
  end
  let history_value = history_value + 1
end

let lsb_mv = 1000 * lsb
let error_up_lsb = errors[0]
let error_down_lsb = errors[1]
let error_lsb = vecmax(abs(errors))
* the correction that the search has to make at the code under test, as an input offset
let null_mv = -1000 * vos_code
print lsb_mv null_mv error_up_lsb error_down_lsb error_lsb
.endc
.end
