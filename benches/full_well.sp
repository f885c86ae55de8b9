transfer of a full photodiode well and the lag it leaves, pixel on its column with bench controls
.include $ROOT/benches/photodiode.inc
.option reltol=1e-4 chgtol=1e-18

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xload col vdda 0 column_load
xpixel pd sn col col rst tx sel 0 pixel

* comparator in auto-zero as the column's next stage
xbias vbn vbp vdda 0 bias
xcore col 0 0 ramp sel 0 0 sel outp outn vbn vbp vdda 0 comparator_core
xgain outp outn comp vbn vbp vdda 0 comparator_gain
vramp ramp_source 0 1.2
rramp ramp_source ramp 1k

* TX as in the column
xtx_rail vtx vdda 0 tx_rail
xtx_driver tx_lv tx vtx vbn vdda vddd 0 tx_driver
xwire_tx tx 0 cparasitic c=20f

* driver's latch with TX low, a hint for the operating point
.nodeset v(xtx_driver.pulled)={vdd} v(xtx_driver.released)=0

* Six reads 8 us apart each reset for 0.5 us and transfer for 0.58 us from 4 us. Three dark
* reads come first, then 200 e-, a full well and a dark read. The first two dark reads bring the
* photodiode from its release to its steady state. 5400 e- take the photodiode to about 0 V, because some 700 of
* them land on TX's diffusion and overlap rather than in the well.
.param r0=1.2u p=8u tx_on=4u tx_width=0.58u
xdiode pd photodiode release=1u
xsmall pd packet electrons=200 start={r0 + 3*p + 1.5u}
xfull pd packet electrons=5400 start={r0 + 4*p + 1.5u} width=1u
* The sense node is held in reset until 0.9 us, because left floating it
* stopped the operating point.
vrst rst_pulse 0 pulse(0 {vdd} {r0} 5n 5n 0.5u {p})
vpre rst_source rst_pulse pwl(0 {vdd} 0.9u {vdd} 0.905u 0)
rrst rst_source rst 1k
vtx tx_source 0 pulse(0 {vddd} {r0 + tx_on} 0.1n 0.1n {tx_width} {p})
rtx tx_source tx_lv 500
vsel sel_source 0 {vdd}
rsel sel_source sel 1k

.control
save v(col) v(pd) v(tx) v(vtx) v(xdiode.electrons)
tran 2n 49.2u
rusage all

* column swing across each transfer, from 60 ns before it to 3 us after it, and the well before it
foreach k 0 1 2 3 4 5
  let start = 1.2u + 8u * $k
  let before = start + 3.94u
  let after = start + 7.58u
  meas tran col_before find v(col) at=$&before
  meas tran col_after find v(col) at=$&after
  meas tran well_before find v(xdiode.electrons) at=$&before
  let swing_$k = col_after - col_before
  let well_$k = well_before
end

* what the full well's transfer leaves at the end of the transfer phase, and how long it took
let full_start = 1.2u + 4 * 8u + 4u
let full_end = full_start + 0.57u
meas tran residual_e find v(xdiode.electrons) at=$&full_end
meas tran below_one when v(xdiode.electrons)=1 fall=1 td=$&full_start
let empty_ns = 1e9 * (below_one - full_start)
let full_before = full_start - 60n
meas tran pd_filled find v(pd) at=$&full_before

* TX's fall and the rail's droop in the full well's read
meas tran rail find v(vtx) at=$&full_before
meas tran rail_low min v(vtx) from=$&full_start to=$&full_end
meas tran tx_high find v(tx) at=$&full_end
let tx_90 = 0.9 * tx_high
let tx_10 = 0.1 * tx_high
meas tran fall_start when v(tx)=$&tx_90 fall=1 td=$&full_end
meas tran fall_end when v(tx)=$&tx_10 fall=1 td=$&full_end
let tx_fall_ns = 1e9 * (fall_end - fall_start)
let rail_droop_mv = 1e3 * (rail - rail_low)

* lag, the dark read after the full well less the steady dark read, in electrons through the gain of the 200 e- read
let uv_per_e = 1e6 * (swing_3 - swing_2) / 200
let full_well_e = well_4
let full_swing_mv = 1e3 * swing_4
let steady_counts = (swing_1 - swing_2) / 250e-6
let lag_counts = (swing_5 - swing_2) / 250e-6
let lag_e = 1e6 * (swing_5 - swing_2) / uv_per_e
let lag_well_e = well_5 - well_2
print well_0 well_1 well_2 well_3 well_4 well_5
print tx_fall_ns rail_droop_mv uv_per_e full_well_e pd_filled full_swing_mv residual_e empty_ns
print steady_counts lag_counts lag_e lag_well_e
.endc
.end
