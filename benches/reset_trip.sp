dark reset trip of the analog column, one reset conversion driven by bench sources
* The read starts 4 us after the supplies. From rest the ramp's reference loop drives its summing
* node to about 2.5 V and recovers through the switched capacitor. With the ramp clock at clk/8, a
* conversion that started 5.6 us after the supplies tripped 3.6 counts early, and one that started
* 7.6 us after them was within half a count of its settled value. This was not measured again at clk/32. The settle keeps its 300 clocks, because the loop and not the
* settle sets the length of the deck.
.param start=4u settle=3u
.param settle_end={start + 0.5u + settle}
.param release={settle_end + 80n}
.csparam stop={settle_end + 80n + 1.28u}
.include $ROOT/spice/column.sp
.include $ROOT/benches/photodiode.inc

* The supplies rise in 100 ns. A step from rest stops the run at slow on the ramp's pmos diodes.
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})

* read phases at 1.2 V: reset, settle, pedestal, reset conversion
vsel sel_source 0 pwl(0 0 {start} 0 {start + 0.1n} {vddd})
rsel sel_source sel_lv 500
vsel_col sel_col_source 0 pwl(0 0 {start} 0 {start + 0.1n} {vddd})
rsel_col sel_col_source sel_col_lv 500
vrst rst_source 0 pwl(0 0 {start} 0 {start + 0.1n} {vddd} {start + 0.5u} {vddd} {start + 0.5001u} 0)
rrst rst_source rst_lv 500
vaz az_source 0 pwl(0 0 {start} 0 {start + 0.1n} {vddd} {settle_end} {vddd} {settle_end + 0.1n} 0)
raz az_source az_lv 500
vramp_start ramp_start_source 0 pwl(0 0 {settle_end} 0 {settle_end + 0.1n} {vddd})
rramp_start ramp_start_source ramp_start_lv 500
vramp_rst ramp_rst_source 0 pwl(0 {vddd} {release} {vddd} {release + 0.1n} 0)
rramp_rst ramp_rst_source ramp_rst_lv 500
rtx 0 tx_lv 500
rsel_lo 0 sel_lo_lv 500
rsel_hi 0 sel_hi_lv 500

* ramp clock, clk/32 in two phases of 15 clocks each
vph1 ph1_source 0 pulse(0 {vddd} 10n 100p 100p 149.9n 320n)
rph1 ph1_source ph1_lv 500
vph2 ph2_source 0 pulse(0 {vddd} 170n 100p 100p 149.9n 320n)
rph2 ph2_source ph2_lv 500

* trim code 32
vhigh high_source 0 {vddd}
rtrim5 high_source trim5_lv 500
rtrim4 0 trim4_lv 500
rtrim3 0 trim3_lv 500
rtrim2 0 trim2_lv 500
rtrim1 0 trim1_lv 500
rtrim0 0 trim0_lv 500

* calibration levels 32 mV apart
vcal_lo cal_lo_source 0 1.0
vcal_hi cal_hi_source 0 1.032
xrcal_lo cal_lo_source cal_lo 0 rppd w=1u l=37u
xrcal_hi cal_hi_source cal_hi 0 rppd w=1u l=37u

* photodiode, empty and released 50 ns before RST opens
vpd pd pdbench 0
xdiode pdbench photodiode release={start + 0.45u}

xcolumn pd sn col ramp cal_lo cal_hi comp_lv rst_lv tx_lv sel_lv az_lv sel_col_lv sel_lo_lv sel_hi_lv
+ ramp_rst_lv ramp_start_lv ph1_lv ph2_lv trim5_lv trim4_lv trim3_lv trim2_lv trim1_lv trim0_lv
+ vdda 0 vddd 0 column

* the sequencer's input cell on the comparator's output
xcounter_input comp_lv_buffered comp_lv vddd 0 sg13g2_buf_1

* With the ramp clock at clk/8, which set most time steps, the trip count moved by under 0.3 of a
* count at reltol 2e-3 against 1e-4, and a run cost about 2.5 CPU minutes.
.option reltol=2e-3

.control
set num_threads=1
save v(col) v(ramp) v(comp_lv) v(az_lv) v(ramp_rst_lv)
* The operating point is skipped as in the whole-column decks, because it does not converge
* with the sense node and the ramp's summing node floating.
tran 1n $&stop 0 2n uic
rusage totcputime

* count from the ramp's release to COMP_LV
meas tran az_open when v(az_lv)=0.6 fall=1
meas tran reset_release when v(ramp_rst_lv)=0.6 fall=1
meas tran reset_trip when v(comp_lv)=0.6 rise=1 td=$&reset_release
let reset_trip_counts = (reset_trip - reset_release) / 10n

* ramp slope from counts 10 to 30, and the start level extrapolated back to the release
let early = reset_release + 100n
let late = reset_release + 300n
meas tran ramp_early find v(ramp) at=$&early
meas tran ramp_late find v(ramp) at=$&late
meas tran ramp_az find v(ramp) at=$&az_open
let slope_mv_per_us = 1e-3 * (ramp_late - ramp_early) / 200n
let pedestal_kick_mv = 1e3 * (ramp_az - ramp_early + (ramp_late - ramp_early) / 2)

* column movement from the opening of AZ to the trip
meas tran col_az find v(col) at=$&az_open
meas tran col_trip find v(col) at=$&reset_trip
let col_drift_uv = 1e6 * (col_trip - col_az)
print reset_trip_counts slope_mv_per_us pedestal_kick_mv col_drift_uv
.endc
.end
