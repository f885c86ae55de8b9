whole column with its sequencer, the trim search on transistors, then a shutter and a step read at the searched code
* The shutter comes 12 us after the release of RST_N, after the longest search, and the read
* request follows the shutter's 1.76 us. The read period puts the bench's other three requests
* after the end of the run.
.param release=10.3u shutter=22.3u first_read=24.2u read_period=100u first_gap=0 trim_write=0
.csparam release={release}
.csparam first_read={first_read}
.include $ROOT/benches/column_bench.inc

* supplies rise in 100 ns, because a step stopped the start at slow
vdda vdda 0 pwl(0 0 100n {vdd})

* STEP is driven high around the read request from a source on the node itself, because the bench
* ties STEP low through 500 Ohm and has no parameter for it.
vstep step 0 pwl(0 0 {first_read - 50n} 0 {first_read - 49.9n} {vddd} {first_read + 70n} {vddd} {first_read + 70.1n} 0)

.control
save v(rst_n) v(cal_done) v(cal_fail) v(comp_lv) v(ramp_rst_lv) v(code_valid)
+ v(trim5_lv) v(trim4_lv) v(trim3_lv) v(trim2_lv) v(trim1_lv) v(trim0_lv)
+ v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* the operating point is skipped, because the ramp runs and several nodes
* float while the controls are at their reset levels
tran 1n 39.75u 0 2n uic
rusage all

* trim and code on the logic pins
let trim_now = 32 * (v(trim5_lv) gt 0.6) + 16 * (v(trim4_lv) gt 0.6) + 8 * (v(trim3_lv) gt 0.6)
+ + 4 * (v(trim2_lv) gt 0.6) + 2 * (v(trim1_lv) gt 0.6) + (v(trim0_lv) gt 0.6)
let code_now = 1024 * (v(code10) gt 0.6) + 512 * (v(code9) gt 0.6) + 256 * (v(code8) gt 0.6)
+ + 128 * (v(code7) gt 0.6) + 64 * (v(code6) gt 0.6) + 32 * (v(code5) gt 0.6) + 16 * (v(code4) gt 0.6)
+ + 8 * (v(code3) gt 0.6) + 4 * (v(code2) gt 0.6) + 2 * (v(code1) gt 0.6) + (v(code0) gt 0.6)

* end of the search
meas tran reset_release when v(rst_n)=0.6 rise=1
meas tran search_end when v(cal_done)=0.6 rise=1 td=$&reset_release
let search_us = (search_end - reset_release) * 1e6
let after_search = search_end + 20n
meas tran trim_code find trim_now at=$&after_search
meas tran fail_level find v(cal_fail) at=$&after_search
let calibration_fail = fail_level gt 0.6
print trim_code calibration_fail search_us

* The trials are found from the ramp's releases, RAMP_RST's falls after RST_N, of which a search
* has six. A search that stops at a first trip has fewer, and the measures of the missing trials
* then fail and void the run.
foreach k 1 2 3 4 5 6
  meas tran trial_start when v(ramp_rst_lv)=0.6 fall=$k td=$&reset_release
  meas tran trial_end when v(ramp_rst_lv)=0.6 rise=1 td=$&trial_start
  meas tran first_trip when v(comp_lv)=0.6 rise=1 td=$&trial_start
  meas tran second_trip when v(comp_lv)=0.6 rise=2 td=$&trial_start
  let during = trial_start + 20n
  let after = trial_end + 20n
  meas tran code_during find trim_now at=$&during
  meas tran code_after find trim_now at=$&after

  * A trial without a second trip runs its high phase to the end, and its step is given up to
  * the end of the trial. COMP_LV then rises once more as the input returns to CAL_LO while the
  * ramp is still above it, so a second rise after the trial's end is no trip.
  let trial_code_$k = code_during
  let trial_first_$k = (first_trip - trial_start) / 10n
  let trial_second_trip_$k = second_trip lt trial_end
  let trial_step_$k = (trial_second_trip_$k * second_trip + (1 - trial_second_trip_$k) * trial_end - first_trip) / 10n
  let weight = 2^(6 - $k)
  let trial_kept_$k = floor(code_after / weight) - 2 * floor(code_after / (2 * weight))
  print trial_code_$k trial_first_$k trial_step_$k trial_second_trip_$k trial_kept_$k
end

* step read, CAL_LO then CAL_HI
meas tran read_end when v(code_valid)=0.6 rise=1 td=$&first_read
let after_read = read_end + 20n
meas tran step_count find code_now at=$&after_read
let step_read_code = step_count - 2048 * (step_count ge 1024)
print step_read_code
.endc
.end
