.subckt level_up IN OUT VDDA VDDD VSSA
* complement of IN on VDDD
xinvn inverted IN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
xinvp inverted IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u

* latch
* pull-downs see only VDDD of gate drive, eight times wider than the long pmos so they win at 1.08 V and -20 C
xdownp pulled IN VSSA VSSA sg13_hv_nmos w=4u l=0.45u
xdownn released inverted VSSA VSSA sg13_hv_nmos w=4u l=0.45u
xupp pulled released VDDA VDDA sg13_hv_pmos w=0.5u l=1u
xupn released pulled VDDA VDDA sg13_hv_pmos w=0.5u l=1u

* output buffer, same polarity as IN
xbufn OUT pulled VSSA VSSA sg13_hv_nmos w=1u l=0.45u
xbufp OUT pulled VDDA VDDA sg13_hv_pmos w=2u l=0.45u

* wiring
xwpulled pulled VSSA cparasitic c=2f
xwreleased released VSSA cparasitic c=2f
xwout OUT VSSA cparasitic c=3f
.ends
