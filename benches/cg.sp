conversion gain of the pixel on its column
.include $ROOT/benches/photodiode.inc

vdda vdda 0 {vdd}
xload col vdda 0 column_load
xpixel pd sn col col rst tx sel 0 pixel
* comparator input capacitor as the column's next stage
xcin col cin cap_cmim w=14.1u l=14.1u
xcpre cin 0 cparasitic c=50f
rcin cin 0 1g

* three reads 8 us apart: a first one that leaves the photodiode in its
* steady state, a dark one and one with a packet of 100 e-
vpd pd pdbench 0
xlight pdbench sn photodiode electrons=100 start=20.05u

* tx swings to the transfer-gate rail, 0.55 VDDA
vrst rstsrc 0 pulse({vdd} 0 2u 5n 5n 6u 8u)
rrst rstsrc rst 1k
vtx txsrc 0 pulse(0 {0.55*vdd} 4u 5n 5n 0.58u 8u)
rtx txsrc tx 1k
vsel selsrc 0 {vdd}
rsel selsrc sel 1k

.control
save v(col) i(vpd) i(vdda)
tran 2n 24u
meas tran col_dark_before find v(col) at=11.95u
meas tran col_dark_after find v(col) at=15.9u
meas tran col_light_before find v(col) at=19.95u
meas tran col_light_after find v(col) at=23.9u
meas tran charge_dark integ i(vpd) from=11.9u to=13u
meas tran charge_light integ i(vpd) from=19.9u to=21u
meas tran current find i(vdda) at=19.9u

let transferred_e = (charge_light - charge_dark) / 1.602177e-19
let dark_shift_mv = 1e3 * (col_dark_after - col_dark_before)
let swing = (col_light_after - col_light_before) - (col_dark_after - col_dark_before)
let uv_per_e = 1e6 * swing / transferred_e
let col_reset_v = col_dark_before
let column_ua = -1e6 * current
print uv_per_e transferred_e dark_shift_mv col_reset_v column_ua
.endc
.end
