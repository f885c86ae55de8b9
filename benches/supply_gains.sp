supply gains at 100 kHz of the column in hold and the ramp held in reset
.include $ROOT/spice/ramp.sp
vdda vdda 0 dc {vdd} ac 1
xbias vbn vbp vdda 0 bias
xload col vdda 0 column_load
xpixel pd sn col col rst 0 sel 0 pixel
xcore col 0 0 ramp sel 0 0 az outp outn vbn vbp vdda 0 comparator_core
xgain outp outn comp vbn vbp vdda 0 comparator_gain

* ramp held at V_AZ. .ac has no clock, so the switched capacitor is its
* mean resistance 1/(2 C_S f_S), about 1 MOhm.
xramp ramp vdda 0 0 0 0 0 0 vdda vbn vbp vdda 0 sum sum ramp_core
rsc sum 0 1meg
vpd pd 0 0.9

* the floating sense node and comparator gates are held at their levels
* through noiseless 1 TOhm once RST and AZ open, so .ac has a DC path
vhold hold 0 dc 0.9
rhold hold sn 1t noisy=0
vholdp holdp 0 dc 1
rholdp holdp xcore.gatep 1t noisy=0
vholdn holdn 0 dc 1
rholdn holdn xcore.gaten 1t noisy=0

vrst rst 0 {vdd}
vaz az 0 {vdd}
vsel sel 0 {vdd}

.control
op
let level = v(sn)
alter vhold dc = level
alter vpd dc = level
alter vholdp dc = v(xcore.gatep)
alter vholdn dc = v(xcore.gaten)
alter vrst dc = 0
alter vaz dc = 0
op
let reset_level_v = v(ramp)
print reset_level_v
ac lin 1 100k 100k
let column_gain = mag(v(col))
let held_gain = mag(v(ramp))
let held_mismatch = held_gain - column_gain
print column_gain held_gain held_mismatch
.endc
.end
