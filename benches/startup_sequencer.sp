ramp slope of the search's first trial, 10 us after a 1 us rise of VDDA, whole column with its sequencer
* The clock and the two-phase ramp clock run from the start, so PH1 and PH2
* reach the ramp from the sequencer through their level shifters while VDDA
* rises. RST_N is released without TRIM_WR, so the search starts with its
* first trial at trim code 32, whose ramp is released about 11 us after the
* start of the rise. The shutter and the reads fall after the run's end.
.param release=10.6u shutter=20u first_read=20u read_period=20u first_gap=0 trim_write=0
.csparam release={release}
.include $ROOT/benches/column_bench.inc

vdda vdda 0 pwl(0 0 1u {vdd})

.control
save v(ramp) v(ramp_rst_lv) v(trim5_lv) v(trim4_lv)
* the operating point is skipped, because the supplies start from zero
tran 1n 12.4u 0 2n uic
rusage totcputime

* first trial: the ramp's release, then 80 clocks of slope from 20 clocks after it
meas tran first_release when v(ramp_rst_lv)=0.6 fall=1 td=$&release
let early = first_release + 200n
let late = first_release + 1u
meas tran ramp_early find v(ramp) at=$&early
meas tran ramp_late find v(ramp) at=$&late
meas tran trim5 find v(trim5_lv) at=$&early
meas tran trim4 find v(trim4_lv) at=$&early
let trial_code_32 = (trim5 gt 0.6) * (trim4 lt 0.6)
let start_us = first_release * 1e6
let early_slope = 1e-3 * (ramp_late - ramp_early) / 0.8e-6
let slope_ratio = early_slope / 25
print start_us trial_code_32 early_slope slope_ratio
.endc
.end
