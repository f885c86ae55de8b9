comparator chain in a calibration trial: delay, time constant and the step that reaches it
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
xbias vbn vbp vdda 0 bias

* controls from the 1.2 V domain through their level shifters. AZ opens at 2 us on CAL_LO, and
* CAL_HI replaces CAL_LO at 2.7 us, after the first trip.
vaz az_source 0 pwl(0 {vddd} 2u {vddd} 2.0001u 0)
raz az_source az_lv 500
xup_az az_lv az vdda vddd 0 level_up
vlo lo_source 0 pwl(0 {vddd} 2.7u {vddd} 2.7001u 0)
rlo lo_source sel_lo_lv 500
xup_sel_lo sel_lo_lv sel_lo vdda vddd 0 level_up
vhi hi_source 0 pwl(0 0 2.701u 0 2.7011u {vddd})
rhi hi_source sel_hi_lv 500
xup_sel_hi sel_hi_lv sel_hi vdda vddd 0 level_up
xrsel_col 0 sel_col 0 rppd w=1u l=3.5u

* calibration levels 32 mV apart, and the column held off
vcal_lo cal_lo_source 0 1.0
vcal_hi cal_hi_source 0 1.032
xrcal_lo cal_lo_source cal_lo 0 rppd w=1u l=37u
xrcal_hi cal_hi_source cal_hi 0 rppd w=1u l=37u
vcol col_source 0 1.3
xrcol col_source col 0 rppd w=1u l=37u

* The bench ramp runs at 25 mV/us through 10 kOhm into 2 pF. It steps 8 mV below the auto-zero
* level at 2.01 us, is released at 2.08 us, crosses the stored level near 2.4 us and 32 mV
* above it near 3.68 us, turns at 4 us and falls through that level again near 4.32 us.
vramp ramp_source 0 pwl(0 1.2 2.01u 1.2 2.02u 1.192 2.08u 1.192 4u 1.24 4.6u 1.225)
xrramp ramp_source ramp 0 rppd w=1u l=37u
xcramp ramp 0 cap_cmim w=36.5u l=36.5u

* chain, loaded by the counter's input cell
xcore col cal_lo cal_hi ramp sel_col sel_lo sel_hi az outp outn vbn vbp vdda 0 comparator_core
xgain outp outn comp vbn vbp vdda 0 comparator_gain
xlevel_down comp comp_lv vddd 0 level_down
xcounter_input comp_lv_buffered comp_lv vddd 0 sg13g2_buf_1

.control
save v(az) v(ramp) v(cal_lo) v(cal_hi) v(outp) v(outn) v(comp_lv)
tran 0.2n 4.6u 0 1n

* levels stored when AZ opens, taken just before its switch kicks them
meas tran az_open when v(az)=1 fall=1
let az_before = az_open - 5n
meas tran ramp_az find v(ramp) at=az_before
meas tran cal_az find v(cal_lo) at=az_before

* ideal crossings on CAL_LO and on CAL_HI, and the COMP_LV edges that answer them
let input_lo = v(ramp) - ramp_az - v(cal_lo) + cal_az
let input_hi = v(ramp) - ramp_az - v(cal_hi) + cal_az
meas tran cross_lo when input_lo=0 rise=1 from=2.08u to=2.7u
meas tran cross_hi when input_hi=0 rise=1 from=2.75u to=4u
meas tran trip_lo when v(comp_lv)=0.6 rise=1 from=2.08u
meas tran trip_hi when v(comp_lv)=0.6 rise=1 from=2.75u
meas tran slope_start find v(ramp) at=2.75u
meas tran slope_end find v(ramp) at=3.9u
let slope_mv_per_us = 1e-3 * (slope_end - slope_start) / 1.15e-6
let step_mv = slope_mv_per_us * 1e6 * (trip_hi - trip_lo)
let step_ideal_mv = slope_mv_per_us * 1e6 * (cross_hi - cross_lo)

* preamp time constant from its lag on the rising and falling crossings of CAL_HI
let output = v(outp) - v(outn)
meas tran before_up when input_hi=-1m rise=1 from=2.75u to=4u
meas tran lag_up find output at=cross_hi
meas tran lag_before_up find output at=before_up
meas tran cross_down when input_hi=0 fall=1 from=4u
meas tran before_down when input_hi=1m fall=1 from=4u
meas tran lag_down find output at=cross_down
meas tran lag_before_down find output at=before_down
let rate_up = (lag_up - lag_before_up) / (cross_hi - before_up)
let rate_down = (lag_down - lag_before_down) / (cross_down - before_down)
let tau_ns = 1e9 * (lag_down - lag_up) / (rate_up - rate_down)

* delay of the chain beyond the preamp's single pole
let lag_ns = 1e9 * (trip_hi - cross_hi)
let delay_ns = lag_ns - tau_ns
echo "step_mv = $&step_mv"
echo "step_ideal_mv = $&step_ideal_mv"
echo "tau_ns = $&tau_ns"
echo "lag_ns = $&lag_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
