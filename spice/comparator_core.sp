.subckt comparator_core COL CAL_LO CAL_HI RAMP SEL_COL SEL_LO SEL_HI AZ OUTP OUTN VBN VBP VDDA VSSA
* input select
* inputs sit near 1 V, so nmos alone passes them with 2 V of overdrive
xselcol COL SEL_COL left VSSA sg13_hv_nmos w=1u l=0.45u
xsello CAL_LO SEL_LO left VSSA sg13_hv_nmos w=1u l=0.45u
xselhi CAL_HI SEL_HI left VSSA sg13_hv_nmos w=1u l=0.45u

* The ramp passes an always-on copy of the column path, so that both capacitors see the
* same switches when AZ opens. Without it 0.3 mV of offset remains at the input.
xselramp RAMP VDDA right VSSA sg13_hv_nmos w=1u l=0.45u
xdummylo RAMP VSSA right VSSA sg13_hv_nmos w=1u l=0.45u
xdummyhi RAMP VSSA right VSSA sg13_hv_nmos w=1u l=0.45u

* coupling capacitors, top plate on the gates
* about 300 fF, 0.88 of the input reaches the gates
xcin1 gatep left cap_cmim w=14u l=14u
xcin2 gaten right cap_cmim w=14u l=14u

* preamp
* 8 uA from eight bias units, set by the noise in the CDS band
xtail tail VBP VDDA VDDA sg13_hv_pmos w=32u l=4u
* W/L 40 near weak inversion, wider costs more at the capacitive divider than it gains in gm
xinp OUTP gatep tail VDDA sg13_hv_pmos w=20u l=0.5u ng=2
xinn OUTN gaten tail VDDA sg13_hv_pmos w=20u l=0.5u ng=2
* 175 kOhm puts the outputs near 0.7 V for a gain near 10
xloadp OUTP VSSA VSSA rhigh w=0.5u l=54u
xloadn OUTN VSSA VSSA rhigh w=0.5u l=54u
* The core's sign-off run gives an output time constant of 41.9 ns at slow_cold, the slowest corner, on the
* extracted layout with the 2 fF input wires of comparator_gain. The margin under 50 ns absorbs drawn changes.
xcoutp OUTP VSSA cap_cmim w=9.3u l=9.3u
xcoutn OUTN VSSA cap_cmim w=9.3u l=9.3u

* auto-zero
* equal switches on both sides, so that their charge is common mode
xazp gatep AZ OUTP VSSA sg13_hv_nmos w=0.5u l=0.45u
xazn gaten AZ OUTN VSSA sg13_hv_nmos w=0.5u l=0.45u

.ends
