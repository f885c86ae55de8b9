comparator chain delay at two crossings and control level shifter
vdda vdda 0 {vdd}
vcomparator vddc 0 {vdd}
vddd vddd 0 {vddd}
vlevel_down vddl 0 {vddd}

xbias vbn vbp vdda 0 bias

* controls, AZ from the 1.2 V domain through its level shifter
vaz_in az_source 0 pwl(0 {vddd} 2u {vddd} 2.0002u 0 5.9u 0 5.9002u {vddd})
xraz az_source az_lv 0 rppd w=1u l=7u
xlevel_up az_lv az vdda vddd 0 level_up
vsel_col sel_col_source 0 {vdd}
xrsel_col sel_col_source sel_col 0 rppd w=1u l=3.5u
xrsel_lo 0 sel_lo 0 rppd w=1u l=3.5u
xrsel_hi 0 sel_hi 0 rppd w=1u l=3.5u

* calibration levels, 32 mV apart
vcal_lo cal_lo_source 0 1.0
vcal_hi cal_hi_source 0 1.032
xrcal_lo cal_lo_source cal_lo 0 rppd w=1u l=37u
xrcal_hi cal_hi_source cal_hi 0 rppd w=1u l=37u

* column held at 0.85 V, 32 mV higher for the second conversion
vcol col_source 0 pwl(0 0.85 3.4u 0.85 3.45u 0.882)
xrcol col_source col 0 rppd w=1u l=37u
xccol col 0 cap_cmim w=36.5u l=36.5u

* bench ramp, 25 mV/us through 10 kOhm into 2 pF
* auto-zero at 1.2 V, pedestal 6 mV below from 2.01 us, first run from 2.08 us for 0.8 us,
* back to the pedestal at 2.9 us, second run from 4 us for 2 us
vramp ramp_source 0 pwl(0 1.2 2.01u 1.2 2.02u 1.194 2.08u 1.194 2.88u 1.214 2.9u 1.194 4u 1.194 6u 1.244)
xrramp ramp_source ramp 0 rppd w=1u l=37u
xcramp ramp 0 cap_cmim w=36.5u l=36.5u

* chain under test
xcore col cal_lo cal_hi ramp sel_col sel_lo sel_hi az outp outn vbn vbp vddc 0 comparator_core
xgain outp outn comp vbn vbp vddc 0 comparator_gain
xlevel_down comp comp_lv vddl 0 level_down
* counter input and its wiring
xwcomp_lv comp_lv 0 cparasitic c=5f

.control
set num_threads=1
save v(vdda) v(vddd) v(az_lv) v(az) v(col) v(ramp) v(outp) v(outn) v(comp) v(comp_lv) i(vcomparator) i(vlevel_down)
tran 0.5n 6u 0 1n
let half_a = v(vdda)[0]/2
let half_d = v(vddd)[0]/2

* level shifter, both edges
meas tran up_rise when v(az_lv)=half_d rise=1
meas tran out_rise when v(az)=half_a rise=1
meas tran up_fall when v(az_lv)=half_d fall=1
meas tran out_fall when v(az)=half_a fall=1
let levelup_delay_ns = 1e9*max(out_rise-up_rise, out_fall-up_fall)

* levels stored at the opening of AZ
meas tran ramp_az find v(ramp) at=2u
meas tran col_az find v(col) at=2u

* ideal crossings and the COMP_LV edges that answer them
let input = v(ramp) - v(col) - ramp_az + col_az
let output = v(outp) - v(outn)
meas tran cross_24 when input=0 rise=1 from=2.08u to=2.88u
meas tran cross_152 when input=0 rise=1 from=4u to=6u
meas tran trip_24 when v(comp_lv)=half_d rise=1 from=2.08u
meas tran trip_152 when v(comp_lv)=half_d rise=1 from=4u
let delay_24_ns = 1e9*(trip_24 - cross_24)
let delay_152_ns = 1e9*(trip_152 - cross_152)
let delay_difference_counts = abs(delay_152_ns - delay_24_ns)/10

* preamp time constant, as its lag behind a steady ramp at the crossing
meas tran lag find output at=cross_152
meas tran lag_before find output when input=-1m rise=1 from=4u
meas tran slope_time_before when input=-1m rise=1 from=4u
let preamp_tau_ns = 1e9*(-lag)*(cross_152 - slope_time_before)/(lag - lag_before)

* supply currents
meas tran comparator_current avg i(vcomparator) from=1u to=2u
let comparator_uw = -1e6*comparator_current*v(vdda)[0]
meas tran leveldown_low avg i(vlevel_down) from=3.6u to=3.9u
meas tran leveldown_high avg i(vlevel_down) from=5.8u to=5.9u
let leveldown_idle_na = 1e9*max(abs(leveldown_low), abs(leveldown_high))

echo "delay_24_ns = $&delay_24_ns"
echo "delay_152_ns = $&delay_152_ns"
echo "delay_difference_counts = $&delay_difference_counts"
echo "preamp_tau_ns = $&preamp_tau_ns"
echo "levelup_delay_ns = $&levelup_delay_ns"
echo "comparator_uw = $&comparator_uw"
echo "leveldown_idle_na = $&leveldown_idle_na"
.endc
.end
