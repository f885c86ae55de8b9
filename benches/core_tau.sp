comparator core output time constant after auto-zero
.include ../spice/bias.sp
.include ../spice/comparator_gain.sp

vdda vdda 0 {vdd}
xbias vbn vbp vdda 0 bias

* controls, column selected, auto-zero until 1.5 us
vaz az_source 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
xraz az_source az 0 rppd w=1u l=3.5u
xrsel_col vdda sel_col 0 rppd w=1u l=3.5u
xrsel_lo 0 sel_lo 0 rppd w=1u l=3.5u
xrsel_hi 0 sel_hi 0 rppd w=1u l=3.5u

* inputs as in a read, column held
vcol col_source 0 0.85
xrcol col_source col 0 rppd w=1u l=37u
xccol col 0 cap_cmim w=36.5u l=36.5u
vcal cal_source 0 1.0
xrcal_lo cal_source cal_lo 0 rppd w=1u l=37u
xrcal_hi cal_source cal_hi 0 rppd w=1u l=37u

* The bench ramp runs at 25 mV/us through 10 kOhm into 2 pF. It leaves a pedestal 6 mV below the
* auto-zero level at 1.6 us, rises for 0.48 us and falls again, so that each direction crosses about 240 ns after it starts.
vramp ramp_source 0 pwl(0 1.2 1.55u 1.2 1.56u 1.194 1.6u 1.194 2.08u 1.206 2.56u 1.194)
xrramp ramp_source ramp 0 rppd w=1u l=37u
xcramp ramp 0 cap_cmim w=36.5u l=36.5u

* core with the gain stage as its load
xcore col cal_lo cal_hi ramp sel_col sel_lo sel_hi az outp outn vbn vbp vdda 0 comparator_core
xgain outp outn comp vbn vbp vdda 0 comparator_gain

.control
set num_threads=1
save v(col) v(ramp) v(outp) v(outn)
tran 0.5n 2.56u 0 1n

* input from the levels stored when AZ opens
meas tran ramp_az find v(ramp) at=1.5u
meas tran col_az find v(col) at=1.5u
let input = v(ramp) - v(col) - ramp_az + col_az
let output = v(outp) - v(outn)

* output at the ideal crossing of each direction, and 1 mV before it
meas tran cross_up when input=0 rise=1 from=1.6u to=2.08u
meas tran before_up when input=-1m rise=1 from=1.6u to=2.08u
meas tran lag_up find output at=cross_up
meas tran lag_before_up find output at=before_up
meas tran cross_down when input=0 fall=1 from=2.08u to=2.56u
meas tran before_down when input=1m fall=1 from=2.08u to=2.56u
meas tran lag_down find output at=cross_down
meas tran lag_before_down find output at=before_down

* The stored offset shifts both lags alike, while the time constant moves them apart.
let rate_up = (lag_up - lag_before_up)/(cross_up - before_up)
let rate_down = (lag_down - lag_before_down)/(cross_down - before_down)
let preamp_tau_ns = 1e9*(lag_down - lag_up)/(rate_up - rate_down)
let preamp_gain = (lag_up - lag_before_up + lag_before_down - lag_down)/2m
let preamp_offset_mv = 1e3*(lag_up + lag_down)/(2*preamp_gain)
echo "preamp_tau_ns = $&preamp_tau_ns"
echo "preamp_gain = $&preamp_gain"
echo "preamp_offset_mv = $&preamp_offset_mv"
.endc
.end
