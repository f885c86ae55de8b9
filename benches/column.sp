whole column with its sequencer, two dark reads and a read of 200 e- at trim code 32
* RST_N is released 10 us after the supplies, the shutter empties the
* photodiode, then come two dark reads and a read of 200 e-.
.param release=10.3u shutter=10.5u first_read=12.4u read_period=15.8u first_gap=0 trim_write=1
.include $ROOT/benches/column_bench.inc

* supplies rise in 100 ns, because a step stopped the start at slow
vdda vdda 0 pwl(0 0 100n {vdd})
xpacket pdbench packet electrons=200 start={first_read + 2*read_period + 1u}

.control
save v(col) v(comp_lv) v(az_lv) v(ramp_rst_lv) v(xcolumn.tx) v(xcolumn.vtx) v(code10) v(code9) v(code8) v(code7)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* the operating point is skipped, because the ramp runs and several nodes
* float while the controls are at their reset levels
tran 1n 59.9u 0 2n uic
rusage all

* codes at the end of each read
let first_read = 12.4u
let read_period = 15.8u
foreach k 0 1 2
  let when = first_read + read_period * $k + 15.7u
  let code = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    meas tran level find v(code$bit) at=$&when
    let code = code + (level gt 0.6) * 2^$bit
  end
  let code_$k = code - 2048 * (code ge 1024)
end
let first_dark_code = code_0
let dark_code = code_1
let signal_code = code_2 - code_1
let first_dark_shift = code_0 - code_1
print first_dark_code dark_code signal_code first_dark_shift

* trip counts of both conversions of the first dark read, from the ramp's release to COMP_LV
meas tran reset_release when v(ramp_rst_lv)=0.6 fall=1 td=$&first_read
meas tran reset_trip when v(comp_lv)=0.6 rise=1 td=$&reset_release
let signal_search = reset_release + 1.5u
meas tran signal_release when v(ramp_rst_lv)=0.6 fall=1 td=$&signal_search
meas tran signal_trip when v(comp_lv)=0.6 rise=1 td=$&signal_release
let reset_trip_counts = (reset_trip - reset_release) / 10n
let signal_trip_counts = (signal_trip - signal_release) / 10n
print reset_trip_counts signal_trip_counts

* transfer gate of the second read: its fall from 90 to 10 % of the rail, and the rail's droop at its rise
let second_start = first_read + read_period
meas tran tx_rise when v(xcolumn.tx)=0.5 rise=1 td=$&second_start
let rail_before = tx_rise - 20n
let rail_after = tx_rise + 580n
meas tran rail_level find v(xcolumn.vtx) at=$&rail_before
meas tran rail_low min v(xcolumn.vtx) from=$&tx_rise to=$&rail_after
let tx_high = rail_level * 0.9
let tx_low = rail_level * 0.1
meas tran tx_fall_start when v(xcolumn.tx)=$&tx_high fall=1 td=$&tx_rise
meas tran tx_fall_end when v(xcolumn.tx)=$&tx_low fall=1 td=$&tx_rise
let tx_fall_ns = (tx_fall_end - tx_fall_start) * 1e9
let rail_droop_mv = (rail_level - rail_low) * 1e3
print tx_fall_ns rail_droop_mv

* settling of the second dark read. AZ's switch kicks COL through C_IN1 by
* several hundred microvolts when it opens, and the pixel's hold loop takes
* about 1 us to restore it, so COL is taken just before AZ falls and again
* at the end of the reset conversion, 1.35 us later, when the kick has gone.
* The kick that remains at the reset trip is printed on its own.
meas tran az_fall when v(az_lv)=0.6 fall=1 td=$&second_start
meas tran last_reset when v(ramp_rst_lv)=0.6 fall=1 td=$&second_start
meas tran last_reset_trip when v(comp_lv)=0.6 rise=1 td=$&last_reset
let last_search = last_reset + 1.5u
meas tran last_signal when v(ramp_rst_lv)=0.6 fall=1 td=$&last_search
let before_az = az_fall - 5n
let reset_end = last_reset + 1.27u
let signal_early = last_signal - 300n
meas tran col_before_az find v(col) at=$&before_az
meas tran col_reset_trip find v(col) at=$&last_reset_trip
meas tran col_reset_end find v(col) at=$&reset_end
meas tran col_signal_early find v(col) at=$&signal_early
meas tran col_signal_start find v(col) at=$&last_signal
let settle_az_uv = 1e6 * abs(col_before_az - col_reset_end)
let reset_trip_residue_uv = 1e6 * (col_reset_trip - col_reset_end)
let settle_signal_uv = 1e6 * abs(col_signal_early - col_signal_start)
print settle_az_uv reset_trip_residue_uv settle_signal_uv
.endc
.end
