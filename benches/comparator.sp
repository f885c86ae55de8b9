comparator chain residual offset after auto-zero
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xbias vbn vbp vdda 0 bias

* controls, AZ from the 1.2 V domain through its level shifter, open at 2 us
vaz az_source 0 pwl(0 {vddd} 2u {vddd} 2.0001u 0)
raz az_source az_lv 500
xlevel_up az_lv az vdda vddd 0 level_up
xrsel_col vdda sel_col 0 rppd w=1u l=3.5u
xrsel_lo 0 sel_lo 0 rppd w=1u l=3.5u
xrsel_hi 0 sel_hi 0 rppd w=1u l=3.5u

* calibration levels, 32 mV apart
vcal_lo cal_lo_source 0 1.0
vcal_hi cal_hi_source 0 1.032
xrcal_lo cal_lo_source cal_lo 0 rppd w=1u l=37u
xrcal_hi cal_hi_source cal_hi 0 rppd w=1u l=37u

* column held at its reset level on the line capacitance
vcol col_source 0 1.3
xrcol col_source col 0 rppd w=1u l=37u
xccol col 0 cap_cmim w=36.5u l=36.5u

* The bench ramp runs at 25 mV/us through 10 kOhm into 2 pF. It steps 8 mV below the auto-zero level
* at 2.01 us, is released at 2.08 us, rises for 64 counts and falls for 64, so that it crosses the
* stored level near count 32 going up and near count 96 going down.
vramp ramp_source 0 pwl(0 1.2 2.01u 1.2 2.02u 1.192 2.08u 1.192 2.72u 1.208 3.36u 1.192)
xrramp ramp_source ramp 0 rppd w=1u l=37u
xcramp ramp 0 cap_cmim w=36.5u l=36.5u

* chain under test, loaded by the counter's input cell
xcore col cal_lo cal_hi ramp sel_col sel_lo sel_hi az outp outn vbn vbp vdda 0 comparator_core
xgain outp outn comp vbn vbp vdda 0 comparator_gain
xlevel_down comp comp_lv vddd 0 level_down
xcounter_input comp_lv_buffered comp_lv vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdda) v(vddd) v(az) v(col) v(ramp) v(comp_lv)
tran 0.2n 3.36u 0 1n
rusage totcputime
let half_a = v(vdda)[0]/2
let half_d = v(vddd)[0]/2

* levels stored when AZ opens
meas tran az_open when v(az)=half_a fall=1
meas tran ramp_az find v(ramp) at=az_open
meas tran col_az find v(col) at=az_open

* ideal crossings of the stored level, and the COMP_LV edges that answer them
let input = v(ramp) - v(col) - ramp_az + col_az
meas tran cross_up when input=0 rise=1 from=2.08u to=2.72u
meas tran cross_down when input=0 fall=1 from=2.72u to=3.36u
meas tran trip_up when v(comp_lv)=half_d rise=1 from=2.08u
meas tran trip_down when v(comp_lv)=half_d fall=1 from=2.72u

* The offset moves the two trips apart and the chain's lag moves them alike. The chain answers a
* falling input about 4 counts later than a rising one, so the figure keeps about -2 counts of lag.
let delay_up_counts = (trip_up - cross_up) / 10n
let delay_down_counts = (trip_down - cross_down) / 10n
let offset_counts = (delay_up_counts - delay_down_counts) / 2
print delay_up_counts delay_down_counts offset_counts
.endc
.end
