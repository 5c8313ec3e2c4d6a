* VDDD to VDDA level shifter, out low while VDDD is absent

.subckt lsup vdda vddd vss in out outb

* input inverter
xinvn inb in vss vss sg13_hv_nmos w=0.6u l=0.45u $ thick oxide leaks far less than core devices when hot
xinvp inb in vddd vddd sg13_hv_pmos w=1.2u l=0.4u $ twice the NMOS, only drives the gate of xpulln2

* differential pull-downs
xpulln1 set in vss vss sg13_hv_nmos w=2u l=0.45u $ must beat xloadp1 at vddd = 1.08 V, slow and cold
xpulln2 reset inb vss vss sg13_hv_nmos w=2u l=0.45u $ same as xpulln1

* cross-coupled loads
xloadp1 set reset vdda vdda sg13_hv_pmos w=0.3u l=2u $ weak, so the pull-downs win with a 1 V gate drive
xloadp2 reset set vdda vdda sg13_hv_pmos w=0.3u l=2u $ same as xloadp1

* absent-VDDD state
* With VDDD at 0 V both pull-downs are off and the latch keeps its state.
* The capacitors put it in the out-low state when VDDA rises first, and the
* two leaking devices drift it there if VDDD is lost later (about 0.1 s at 27 C,
* 80 us at 125 C and over 1 s at -40 C).
xpresetset set vdda cap_cmim w=2.5u l=2.5u $ about 10 fF, holds set at VDDA during its ramp
xpresetreset reset vss cap_cmim w=2.5u l=2.5u $ about 10 fF, holds reset at VSS during the ramp
xleakp set vdda vdda vdda sg13_hv_pmos w=5u l=0.4u $ always off, leaks more than xpulln1 when in is 0 V
xleakn reset vss vss vss sg13_hv_nmos w=5u l=0.45u $ always off, leaks more than xloadp2 when it is off

* output buffers
xoutn out set vss vss sg13_hv_nmos w=0.6u l=0.45u $ drives a few switch gates in a few ns
xoutp out set vdda vdda sg13_hv_pmos w=1.2u l=0.4u $ twice the NMOS for a mid-rail threshold
xoutbn outb out vss vss sg13_hv_nmos w=0.6u l=0.45u $ same as xoutn
xoutbp outb out vdda vdda sg13_hv_pmos w=1.2u l=0.4u $ same as xoutp

.ends lsup
