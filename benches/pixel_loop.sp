reset loop of the amplifying pixel on its column
vdda vdda 0 {vdd}
xload col vdda 0 column_load
xpixel pd sn col fb rst 0 sel 0 pixel
* comparator in auto-zero as the column's next stage
xbias vbn vbp vdda 0 bias
xcore col 0 0 ramp sel 0 0 sel outp outn vbn vbp vdda 0 comparator_core
xgain outp outn comp vbn vbp vdda 0 comparator_gain
vramp ramp 0 1.2
vpd pd 0 0.9

* loop broken between the column and the reset switch's drain: fb takes
* the column's DC level through a filter far below the band, plus the test
* signal
rdc col coldc 1t
cdc coldc 0 1
ebreak fb inject coldc 0 1
vinject inject 0 dc 0 ac 1

vrst rst 0 {vdd}
vsel sel 0 {vdd}

.control
save v(col) v(fb)
ac dec 40 10 10g
let loop = -v(col) / v(fb)
let magnitude = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac unity_gain_hz when magnitude=1 fall=1
meas ac dc_loop_gain find magnitude at=10
meas ac phase_at_unity find phase when magnitude=1 fall=1
let phase_margin_deg = 180 + phase_at_unity
print phase_margin_deg unity_gain_hz dc_loop_gain
.endc
.end
