conversion gain of the pixel on its column
.include $ROOT/benches/photodiode.inc

vdda vdda 0 {vdd}
xload col vdda 0 column_load
xpixel pd sn col col rst tx sel 0 pixel
* comparator in auto-zero as the column's next stage
xbias vbn vbp vdda 0 bias
xcore col 0 0 ramp sel 0 0 sel outp outn vbn vbp vdda 0 comparator_core
xgain outp outn comp vbn vbp vdda 0 comparator_gain
vramp ramp 0 1.2

* four reads 8 us apart: two that bring the photodiode to its steady
* state, a dark one and one with a packet of 100 e-
vpd pd pdbench 0
xdiode pdbench sn photodiode
xpacket pdbench packet electrons=100 start=28.05u

* tx swings to the transfer-gate rail, 0.55 VDDA
vrst rstsrc 0 pulse({vdd} 0 2u 5n 5n 6u 8u)
rrst rstsrc rst 1k
vtx txsrc 0 pulse(0 {0.55*vdd} 4u 5n 5n 0.58u 8u)
rtx txsrc tx 1k
vsel selsrc 0 {vdd}
rsel selsrc sel 1k

.control
save v(col) i(vpd) i(vdda)
tran 2n 32u
meas tran col_dark_before find v(col) at=19.95u
meas tran col_dark_after find v(col) at=23.9u
meas tran col_light_before find v(col) at=27.95u
meas tran col_light_after find v(col) at=31.9u
meas tran charge_dark integ i(vpd) from=19.9u to=21u
meas tran charge_light integ i(vpd) from=27.9u to=29u
meas tran current find i(vdda) at=27.9u

let transferred_e = (charge_light - charge_dark) / 1.602177e-19
let dark_shift_mv = 1e3 * (col_dark_after - col_dark_before)
let swing = (col_light_after - col_light_before) - (col_dark_after - col_dark_before)
let uv_per_e = 1e6 * swing / transferred_e
let col_reset_v = col_dark_before
let supply_ua = -1e6 * current
print uv_per_e transferred_e dark_shift_mv col_reset_v supply_ua
.endc
.end
