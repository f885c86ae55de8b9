conversion gain of the pixel on its column
.include $ROOT/benches/photodiode.inc

* The default charge tolerance of 1e-14 C is some 60000 electrons. With it the
* charge that TX spills onto the photodiode at turn-off, and so the dark level,
* wandered by up to 100 e- from one read to the next.
.option chgtol=1e-18

vdda vdda 0 {vdd}
xload col vdda 0 column_load
xpixel pd sn col col rst tx sel 0 pixel
* comparator in auto-zero as the column's next stage
xbias vbn vbp vdda 0 bias
xcore col 0 0 ramp sel 0 0 sel outp outn vbn vbp vdda 0 comparator_core
xgain outp outn comp vbn vbp vdda 0 comparator_gain
vramp rampsrc 0 1.2
rramp rampsrc ramp 1k

* five reads 8 us apart: three that bring the photodiode to its steady state,
* which takes that many at ss, a dark one and one with a packet of 100 e-
* collected during its exposure
vpd pd pdbench 0
xdiode pdbench photodiode
xpacket pdbench packet electrons=100 start=34.5u

* a known 100 e- drawn straight out of the sense node in the dark read,
* before its transfer
xreference sn packet electrons=100 start=26.45u width=100n

* tx swings to the transfer-gate rail, 0.55 VDDA
vrst rstsrc 0 pulse({vdd} 0 1u 5n 5n 7u 8u)
rrst rstsrc rst 1k
vtx txsrc 0 pulse(0 {0.55*vdd} 4u 5n 5n 0.58u 8u)
rtx txsrc tx 1k
vsel selsrc 0 {vdd}
rsel selsrc sel 1k

.control
save v(col) i(vdda)
tran 2n 40u

* column in each read: after reset, before the transfer, at its end
meas tran dark_start find v(col) at=26.4u
meas tran dark_before find v(col) at=27.95u
meas tran dark_after find v(col) at=31.95u
meas tran light_start find v(col) at=34.4u
meas tran light_before find v(col) at=35.95u
meas tran light_after find v(col) at=39.95u
meas tran current find i(vdda) at=35.9u

* each swing less the same stretch of the other read, the reference's
* before the transfer and the packet's across it
let reference_swing = (dark_before - dark_start) - (light_before - light_start)
let packet_swing = (light_after - light_before) - (dark_after - dark_before)
let sense_uv_per_e = 1e6 * reference_swing / 100
let transferred_e = 100 * packet_swing / reference_swing
let uv_per_e = 1e6 * packet_swing / 100
let dark_shift_mv = 1e3 * (dark_after - dark_before)
let col_reset_v = dark_start
let supply_ua = -1e6 * current
print uv_per_e sense_uv_per_e transferred_e dark_shift_mv col_reset_v supply_ua
.endc
.end
