* VDDD to VDDA level shifter whose output is held low while en is low

.subckt lsupg vdda vddd vss in out outb en

xshift vdda vddd vss in shifted shiftedb lsup

* gate on the VDDA side
* While en is low the output sits at the logic's reset level whatever the latch inside lsup
* holds, so a loss of VDDD cannot leave a half-finished search on the analog side.
xenn enb en vss vss sg13_hv_nmos w=0.6u l=0.45u $ inverter of en
xenp enb en vdda vdda sg13_hv_pmos w=1.2u l=0.4u
xnorn1 out shiftedb vss vss sg13_hv_nmos w=0.6u l=0.45u $ out = shifted and en, as a NOR of the complements
xnorn2 out enb vss vss sg13_hv_nmos w=0.6u l=0.45u
xnorp1 norp shiftedb vdda vdda sg13_hv_pmos w=2.4u l=0.4u $ two in series, so twice the inverter width
xnorp2 out enb norp vdda sg13_hv_pmos w=2.4u l=0.4u

* output
xoutbn outb out vss vss sg13_hv_nmos w=0.6u l=0.45u $ same as the buffers in lsup
xoutbp outb out vdda vdda sg13_hv_pmos w=1.2u l=0.4u

.ends lsupg
