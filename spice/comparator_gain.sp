.subckt comparator_gain INP INN COMP VBN VBP VDDA VSSA
* differential to single ended
* one bias unit, 1 uA
xtail tail VBP VDDA VDDA sg13_hv_pmos w=4u l=4u
* This stage's offset is not auto-zeroed and reaches the column divided only by the preamp's
* gain of about 9, so the pair and the mirror are sized for matching. With a 4u/1u pair and a
* 1u/1u mirror the chain's offset was 3 counts rms. These sizes give 1.4 counts rms and add about
* 4 counts of delay, which both conversions of a read share.
xinp mirror INP tail VDDA sg13_hv_pmos w=8u l=1u
xinn high INN tail VDDA sg13_hv_pmos w=8u l=1u
xmirror mirror mirror VSSA VSSA sg13_hv_nmos w=3u l=3u
xout high mirror VSSA VSSA sg13_hv_nmos w=3u l=3u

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
* The core's output pins sit at its bottom corners and this stage is centred below it, about
* 16 um across and 4 um down on metal3 at 0.1 fF/um, so each input wire is estimated at 2 fF.
* It sits in this cell so that every deck with the gain stage carries it.
xwinp INP VSSA cparasitic c=2f
xwinn INN VSSA cparasitic c=2f
xwhigh high VSSA cparasitic c=3f
xwlow low VSSA cparasitic c=3f
xwtail tail VSSA cparasitic c=3f
xwcomp COMP VSSA cparasitic c=5f
.ends
