.subckt comparator_gain INP INN COMP VBN VBP VDDA VSSA
* differential to single ended
* one bias unit, 1 uA
xtail tail VBP VDDA VDDA sg13_hv_pmos w=4u l=4u
* small pair and mirror keep the capacitance on HIGH low, which sets most of the delay
xinp mirror INP tail VDDA sg13_hv_pmos w=4u l=1u
xinn high INN tail VDDA sg13_hv_pmos w=4u l=1u
xmirror mirror mirror VSSA VSSA sg13_hv_nmos w=1u l=1u
xout high mirror VSSA VSSA sg13_hv_nmos w=1u l=1u

* HIGH stops near 2 V, one input's VSG above its gate, which would leave an inverter on
* VDDA conducting. A stage with a 1 uA load restores the full swing first.
* four times the mirror's W/L, so LOW is firmly low while the stage is balanced in auto-zero
xrestore low high VSSA VSSA sg13_hv_nmos w=2u l=0.45u
xload low VBP VDDA VDDA sg13_hv_pmos w=4u l=4u

* full swing
* minimum length for the edge into level_down
xinvn COMP low VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u
xinvp COMP low VDDA VDDA sg13_hv_pmos w=1u l=0.45u

* wiring
xwhigh high VSSA cparasitic c=3f
xwlow low VSSA cparasitic c=3f
xwtail tail VSSA cparasitic c=3f
xwcomp COMP VSSA cparasitic c=5f
.ends
