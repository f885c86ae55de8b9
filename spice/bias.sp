.subckt bias VBN VBP VDDA VSSA
* reference (VDDA - VGS)/R, about 5 uA at typical
xr VDDA VBN VSSA rhigh w=0.5u l=150u
xdn VBN VBN VSSA VSSA sg13_hv_nmos w=10u l=4u
xwn VBN VSSA cparasitic c=10f

* a 2u/4u nmos from VSSA sinks about 1 uA
* a 4u/4u pmos from VDDA sources about 1 uA
xmirn VBP VBN VSSA VSSA sg13_hv_nmos w=2u l=4u
xdp VBP VBP VDDA VDDA sg13_hv_pmos w=4u l=4u
xwp VBP VDDA cparasitic c=10f

.ends
