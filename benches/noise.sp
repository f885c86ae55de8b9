readout noise of the column, cds-weighted
.include $ROOT/spice/ramp.sp
vdda vdda 0 {vdd}
xbias vbn vbp vdda 0 bias
xload col vdda 0 column_load
xpixel pd sn col col rst 0 sel 0 pixel
xcore col 0 0 ramp sel 0 0 az outp outn vbn vbp vdda 0 comparator_core
xgain outp outn comp vbn vbp vdda 0 comparator_gain

* ramp held at V_START. .noise has no clock, so the switched capacitor is
* its mean resistance 1/(2 C_S f_S), about 1 MOhm.
xramp ramp vdda vdda 0 0 0 0 0 vdda vbn vbp vdda 0 sum sum ramp_core
rsc sum 0 1meg
vpd pd 0 0.9

* the floating sense node and comparator gates are held at their levels
* through noiseless 1 TOhm once RST and AZ open, so .noise has a DC path
vhold hold 0 dc 0.9 ac 0
rhold hold sn 1t noisy=0
vholdp holdp 0 dc 1
rholdp holdp xcore.gatep 1t noisy=0
vholdn holdn 0 dc 1
rholdn holdn xcore.gaten 1t noisy=0
iprobe 0 sn dc 0 ac 1

vrst rst 0 {vdd}
vaz az 0 {vdd}
vsel sel 0 {vdd}

.control
op
let level = v(sn)
let levelp = v(xcore.gatep)
let leveln = v(xcore.gaten)
alter vhold dc = level
alter vpd dc = level
alter vholdp dc = levelp
alter vholdn dc = leveln
alter vrst dc = 0
alter vaz dc = 0
op

* gain from a charge on the held sense node to the preamp's output
ac lin 1 2k 2k
let output_uv_per_e = 1e6 * abs(v(outp) - v(outn)) * 2 * pi * 2e3 * 1.602177e-19
let gain_uv_per_e = 1e6 * abs(v(col)) * 2 * pi * 2e3 * 1.602177e-19
print output_uv_per_e gain_uv_per_e

alter @iprobe[acmag] = 0
alter @vhold[acmag] = 1
noise v(outp, outn) vhold dec 20 1 10g 1
setplot previous
wrdata noise_total.txt onoise_spectrum
wrdata noise_mamp.txt onoise_n.xpixel.xamp.nsg13_hv_nmos
.endc
.end
