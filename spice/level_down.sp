.subckt level_down IN OUT VDDD VSSD
* thick oxide takes the 3.3 V input, its pmos is off while IN is above VDDD
xhvn inverted IN VSSD VSSD sg13_hv_nmos w=0.6u l=0.45u
* twice the nmos width, it sees only VDDD of gate drive
xhvp inverted IN VDDD VDDD sg13_hv_pmos w=1.2u l=0.45u

* back to the polarity of IN
xlvn OUT inverted VSSD VSSD sg13_lv_nmos w=0.5u l=0.13u
xlvp OUT inverted VDDD VDDD sg13_lv_pmos w=1u l=0.13u

* wiring
xwinverted inverted VSSD cparasitic c=2f
xwout OUT VSSD cparasitic c=2f
.ends
