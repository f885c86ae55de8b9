pixel transfer curve on its column, through the row drivers, with the comparator core as its load
.include $ROOT/benches/photodiode.inc

* the sense node's charge is a few hundred electrons, far below the default chgtol
.option chgtol=1e-18

vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
xbias vbn vbp vdda 0 bias
xtx_rail vtx vdda 0 tx_rail
xload col vdda 0 column_load
xpixel pd sn col col rst tx sel 0 pixel
xcore col cal_lo cal_hi ramp sel_col sel_lo sel_hi az outp outn vbn vbp vdda 0 comparator_core
xgain outp outn comp vbn vbp vdda 0 comparator_gain
xwire_rst rst 0 cparasitic c=20f
xwire_tx tx 0 cparasitic c=20f
xwire_sel sel 0 cparasitic c=20f

* ramp held at its auto-zero level, calibration inputs idle
vramp ramp_source 0 1.2
xrramp ramp_source ramp 0 rppd w=1u l=37u
xcramp ramp 0 cap_cmim w=36.5u l=36.5u
vcal cal_source 0 1.0
xrcal_lo cal_source cal_lo 0 rppd w=1u l=37u
xrcal_hi cal_source cal_hi 0 rppd w=1u l=37u
xrsel_lo 0 sel_lo 0 rppd w=1u l=3.5u
xrsel_hi 0 sel_hi 0 rppd w=1u l=3.5u

* Six rows 12 us apart from 2 us, each a shutter and then a read 2 us after its start, with the
* sequencer's times, because in an array every read follows its own row's shutter. The shutter
* transfers with the sense node held and again with it floating. In the read, the reset level is
* taken where the reset conversion trips, 0.43 us after AZ falls, TX rises 1.36 us after AZ falls,
* and the signal level is taken 0.35 us into the signal conversion. The first row is dark and
* settles the photodiode, the rest carry 0, 100, 200, 400 and 700 e- collected in the read's own
* reset phase.
xup_rst rst_lv rst vdda vddd 0 level_up
xtx_driver tx_lv tx vtx vbn vdda vddd 0 tx_driver
xup_sel sel_lv sel vdda vddd 0 level_up
xup_az az_lv az vdda vddd 0 level_up
xup_sel_col sel_col_lv sel_col vdda vddd 0 level_up
vrst_shutter rst_shutter 0 pulse(0 {vddd} 2u 0.1n 0.1n 0.78u 12u 6)
vrst_read rst_source rst_shutter pulse(0 {vddd} 4u 0.1n 0.1n 0.5u 12u 6)
rrst rst_source rst_lv 500
vaz az_source 0 pulse(0 {vddd} 4u 0.1n 0.1n 3.5u 12u 6)
raz az_source az_lv 500
vtx_empty tx_empty 0 pulse(0 {vddd} 2u 0.1n 0.1n 0.58u 12u 6)
vtx_float tx_float tx_empty pulse(0 {vddd} 3.08u 0.1n 0.1n 0.58u 12u 6)
vtx_read tx_source tx_float pulse(0 {vddd} 8.86u 0.1n 0.1n 0.58u 12u 6)
rtx tx_source tx_lv 500
vsel sel_source 0 pwl(0 0 1.9u 0 1.9001u {vddd})
rsel sel_source sel_lv 500
vsel_col sel_col_source 0 pulse(0 {vddd} 4u 0.1n 0.1n 9.9u 12u 6)
rsel_col sel_col_source sel_col_lv 500

vpd pd pdbench 0
xdiode pdbench photodiode release=1.5u
xpacket2 pdbench packet electrons=100 start=29u
xpacket3 pdbench packet electrons=200 start=41u
xpacket4 pdbench packet electrons=400 start=53u
xpacket5 pdbench packet electrons=700 start=65u

.control
save v(col)
tran 2n 74u 0 10n

let electrons = vector(5)
let electrons[1] = 100
let electrons[2] = 200
let electrons[3] = 400
let electrons[4] = 700
let k = 0
while k < 5
  let az_fall = 19.5e-6 + k * 12e-6
  let reset_time = az_fall + 0.43e-6
  let signal_time = az_fall + 1.36e-6 + 3.58e-6 + 0.35e-6
  meas tran reset_level find v(col) at=$&reset_time
  meas tran signal_level find v(col) at=$&signal_time
  let shift = 1e3 * (signal_level - reset_level)
  let packet = electrons[k]
  echo "transfer_e_$&k = $&packet"
  echo "transfer_mv_$&k = $&shift"
  let k = k + 1
end
.endc
.end
