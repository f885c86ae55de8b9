.subckt tx_driver IN OUT VTX VBN VDDA VDDD VSSA
* complement of IN on VDDD
xinvn inverted IN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u
xinvp inverted IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u

* latch on VDDA, as in level_up
* The latch takes no current from VTX, so the rail's decoupling carries only the row line's charge.
xdownp pulled IN VSSA VSSA sg13_hv_nmos w=4u l=0.45u
xdownn released inverted VSSA VSSA sg13_hv_nmos w=4u l=0.45u
xupp pulled released VDDA VDDA sg13_hv_pmos w=0.5u l=1u
xupn released pulled VDDA VDDA sg13_hv_pmos w=0.5u l=1u

* rise straight from the rail
* The gate swings to VDDA, above VTX, which holds the pmos off without a second latch.
xrise OUT pulled VTX VTX sg13_hv_pmos w=1u l=0.45u

* fall at a mirrored current
* The mirror's 1u/4u against the bias diode's 10u/4u sinks about a tenth of the reference,
* near 0.45 uA at typical, so the row line falls at I/C, in 63 ns at fast and 133 ns at
* slow_cold (10 to 90 %). The switch sits between the row line and the mirror, so the
* mirror's gate sees no step from TX, and the mirror limits the current that flows while
* both output devices conduct.
xfall OUT pulled sink VSSA sg13_hv_nmos w=1u l=0.45u
xmirror sink VBN VSSA VSSA sg13_hv_nmos w=1u l=4u

* wiring
xwpulled pulled VSSA cparasitic c=2f
xwreleased released VSSA cparasitic c=2f
xwout OUT VSSA cparasitic c=3f
.ends
