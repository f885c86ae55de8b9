.subckt ramp RAMP RAMP_RST RAMP_START PH1 PH2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VBN VBP VDDA VSSA
xcore RAMP RAMP_RST RAMP_START TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VBN VBP VDDA VSSA sum sum ramp_core
xsc sum PH1 PH2 VSSA ramp_sc_resistor
.ends ramp

.subckt ramp_sc_resistor SUM PH1 PH2 VSSA
* Two 160 fF halves in antiphase, 2*k*VDDA*C_S*f_S is about 1.3 uA at 3.125 MHz. The plate's wire and
* the switches' junctions do not grow with the plate, so the cmim grows a little more than fourfold.
xcsa platea VSSA cap_cmim w=10.3u l=10.3u
xcsb plateb VSSA cap_cmim w=10.3u l=10.3u
* minimum switches, to keep their channel charge small against C_S*V, settle within about 10 ns of a 150 ns phase
xsuma SUM PH1 platea VSSA sg13_hv_nmos w=0.5u l=0.45u
xgnda platea PH2 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u
xsumb SUM PH2 plateb VSSA sg13_hv_nmos w=0.5u l=0.45u
xgndb plateb PH1 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u
xwplatea platea VSSA cparasitic c=2f
xwplateb plateb VSSA cparasitic c=2f
.ends ramp_sc_resistor

.subckt ramp_core RAMP RAMP_RST RAMP_START TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VBN VBP VDDA VSSA SUM SENSE
* supply divider, 1 MOhm in all, k = 0.4 at vref
xr1 VDDA vref VSSA rppd w=0.5u l=1150u
xr2 vref VSSA VSSA rppd w=0.5u l=766.5u

* The reset taps hang from two pmos diodes below VDDA, so that they follow the supply by about 0.3,
* as the column in hold and the running ramp do, while sitting near 0.45 V. The taps are 5 mV apart,
* which with the reset switch's kick puts the ramp about 8 mV below V_AZ at its release.
xdrop1 drop1 drop1 VDDA drop1 sg13_hv_pmos w=4u l=4u
xdrop2 top top drop1 top sg13_hv_pmos w=4u l=4u
xr3 top tap_az VSSA rppd w=0.5u l=700u
xr4 tap_az tap_start VSSA rppd w=0.5u l=2.5u
xr5 tap_start VSSA VSSA rppd w=0.5u l=320u
xwdrop1 drop1 VDDA cparasitic c=10f
xwtop top VDDA cparasitic c=10f
* filters against clock feedthrough and reset kicks
xcref vref VSSA cap_cmim w=18u l=18u
xcaz tap_az VSSA cap_cmim w=26u l=26u
xcstart tap_start VSSA cap_cmim w=26u l=26u

* loop amplifier
* The split tails and the rhigh between the sources set G_m. The rhigh is long enough to keep the
* crossover under 300 kHz, where the half-period sampling delay of the clk/32 clock costs under 17 degrees.
xtaila srca VBN VSSA VSSA sg13_hv_nmos w=2u l=4u
xtailb srcb VBN VSSA VSSA sg13_hv_nmos w=2u l=4u
xrdeg srca srcb VSSA rhigh w=0.5u l=180u
xina loada SENSE srca VSSA sg13_hv_nmos w=4u l=2u
xinb vg vref srcb VSSA sg13_hv_nmos w=4u l=2u
xloada loada loada VDDA VDDA sg13_hv_pmos w=4u l=4u
xloadb vg loada VDDA VDDA sg13_hv_pmos w=4u l=4u
* miller capacitor to the summing node, its series resistor moves the zero into the left half plane
xcc vg miller cap_cmim w=36u l=36u
xrz miller SUM VSSA rhigh w=0.5u l=74u
xwvg vg VSSA cparasitic c=10f

* reference branch into the switched capacitor
* 16u/4u and 11.8u/4u share the gate line and see the same clock ripple, so their mean currents keep the width ratio
xref srcref vg VDDA VDDA sg13_hv_pmos w=16u l=4u
xrefc SUM vc srcref VDDA sg13_hv_pmos w=16u l=1u
* 2 pF, so the summing node recovers from a start-up overshoot within 2 us
xcf SUM VSSA cap_cmim w=36.3u l=36.3u
xwsum SUM VSSA cparasitic c=10f

* copy of 0.74 of the reference for the cell bank
xcopy srccopy vg VDDA VDDA sg13_hv_pmos w=11.8u l=4u
xcopyc ncopy vc srccopy VDDA sg13_hv_pmos w=11.8u l=1u
xndiode ncopy ncopy VSSA VSSA sg13_hv_nmos w=8u l=8u
xnout bank copy_gate VSSA VSSA sg13_hv_nmos w=8u l=8u
* The mirror's gate is filtered, about 0.5 us, because each clk/32 packet drawn from the summing node ripples
* the copy's current, and the bank's gate capacitance alone left 5 to 18 uV of ripple on the ramp at code 32.
* The filter delays the bank's start. At typical the bank was 0.3 V from its level 5 us after the supply's
* rise and settled 7 us after it, measured before xrdeg was lengthened to 180 um.
xgatefilter ncopy copy_gate VSSA rhigh w=0.5u l=220u
xgatehold copy_gate VSSA cap_cmim w=20u l=20u

* cascode gate, about 1.3 V below VDDA, leaving 0.4 V across the cells
xcbias vc vc VDDA VDDA sg13_hv_pmos w=1u l=6u
xcbiasn vc VBN VSSA VSSA sg13_hv_nmos w=2u l=4u
xwvc vc VSSA cparasitic c=5f

* bank master, 64 units at about 16 nA each
xmaster srcmaster bank VDDA VDDA sg13_hv_pmos w=64u l=8u ng=64
xmasterc bank vc srcmaster VDDA sg13_hv_pmos w=16u l=4u
xwbank bank VDDA cparasitic c=20f

* cell bank of 1u/8u units, 8 um2 a unit for matching, one finger a unit so that narrow-width effects cancel
xfixed split bank VDDA VDDA sg13_hv_pmos w=68u l=8u ng=68
xcell0 drain0 bank VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1
xcell1 drain1 bank VDDA VDDA sg13_hv_pmos w=2u l=8u ng=2
xcell2 drain2 bank VDDA VDDA sg13_hv_pmos w=4u l=8u ng=4
xcell3 drain3 bank VDDA VDDA sg13_hv_pmos w=8u l=8u ng=8
xcell4 drain4 bank VDDA VDDA sg13_hv_pmos w=16u l=8u ng=16
xcell5 drain5 bank VDDA VDDA sg13_hv_pmos w=32u l=8u ng=32

* steering to the splitter or the dump cascode, a local inverter for each bit
xinv0p trimb0 TRIM0 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xinv0n trimb0 TRIM0 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u
xon0 drain0 trimb0 split VDDA sg13_hv_pmos w=1u l=0.5u
xoff0 drain0 TRIM0 parked VDDA sg13_hv_pmos w=1u l=0.5u
xinv1p trimb1 TRIM1 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xinv1n trimb1 TRIM1 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u
xon1 drain1 trimb1 split VDDA sg13_hv_pmos w=1u l=0.5u
xoff1 drain1 TRIM1 parked VDDA sg13_hv_pmos w=1u l=0.5u
xinv2p trimb2 TRIM2 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xinv2n trimb2 TRIM2 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u
xon2 drain2 trimb2 split VDDA sg13_hv_pmos w=1u l=0.5u
xoff2 drain2 TRIM2 parked VDDA sg13_hv_pmos w=1u l=0.5u
xinv3p trimb3 TRIM3 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xinv3n trimb3 TRIM3 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u
xon3 drain3 trimb3 split VDDA sg13_hv_pmos w=1u l=0.5u
xoff3 drain3 TRIM3 parked VDDA sg13_hv_pmos w=1u l=0.5u
xinv4p trimb4 TRIM4 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xinv4n trimb4 TRIM4 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u
xon4 drain4 trimb4 split VDDA sg13_hv_pmos w=1u l=0.5u
xoff4 drain4 TRIM4 parked VDDA sg13_hv_pmos w=1u l=0.5u
xinv5p trimb5 TRIM5 VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xinv5n trimb5 TRIM5 VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u
xon5 drain5 trimb5 split VDDA sg13_hv_pmos w=1u l=0.5u
xoff5 drain5 TRIM5 parked VDDA sg13_hv_pmos w=1u l=0.5u
xwsplit split VSSA cparasitic c=10f
xwparked parked VSSA cparasitic c=10f

* 1:31 splitter, its two halves share source and gate, so the ratio holds at any current
xsplitramp RAMP vc split VDDA sg13_hv_pmos w=1u l=4u
xsplitdump dump vc split VDDA sg13_hv_pmos w=31u l=4u ng=31
xparkdump dump vc parked VDDA sg13_hv_pmos w=32u l=4u ng=32

* ramp capacitor, split so that the running ramp follows VDDA by about 0.3, as the column does in hold
xcrampa RAMP VDDA cap_cmim w=18.9u l=18.9u
xcramps RAMP VSSA cap_cmim w=30.9u l=30.9u
xwramp RAMP VSSA cparasitic c=15f

* reset level select
xstartp startb RAMP_START VDDA VDDA sg13_hv_pmos w=1u l=0.45u
xstartn startb RAMP_START VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u
xselaz tap_az startb follow VSSA sg13_hv_nmos w=1u l=0.45u
xselstart tap_start RAMP_START follow VSSA sg13_hv_nmos w=1u l=0.45u
xwfollow follow VSSA cparasitic c=5f

* reset follower, about 10 uA, wide for the g_m of weak inversion
xfollow VSSA follow level level sg13_hv_pmos w=80u l=0.5u
* The follower takes its own copy of the bias. Shared with the comparator's
* tail, VBP closed a loop through the ramp that peaked near 550 kHz at slow.
xfollowd followbias VBN VSSA VSSA sg13_hv_nmos w=2u l=4u
xfollowm followbias followbias VDDA VDDA sg13_hv_pmos w=4u l=4u
xcfollowbias followbias VDDA cap_cmim w=10u l=10u
xfollowb level followbias VDDA VDDA sg13_hv_pmos w=40u l=4u
xwlevel level VSSA cparasitic c=10f
* 2 um keeps the switch's kick on the ramp near 3 mV at typical
xreset RAMP RAMP_RST level VSSA sg13_hv_nmos w=2u l=0.45u

* dump node near the ramp's level, kept off the follower so that the reset level does not move with the dump current
* nmos diode sinks the dump current, about 2 uA
xdump dump dump VSSA VSSA sg13_hv_nmos w=4u l=2u
xwdump dump VSSA cparasitic c=10f
.ends ramp_core
