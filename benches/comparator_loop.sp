comparator preamp auto-zero loop gain
vdda vdda 0 {vdd}
xbias vbn vbp vdda 0 bias

* inputs as in a read, column selected
vcol col_source 0 0.85
xrcol col_source col 0 rppd w=1u l=37u
xccol col 0 cap_cmim w=36.5u l=36.5u
vramp ramp_source 0 1.2
xrramp ramp_source ramp 0 rppd w=1u l=37u
xcramp ramp 0 cap_cmim w=36.5u l=36.5u
vcal cal_source 0 1.0
xrcal_lo cal_source cal_lo 0 rppd w=1u l=37u
xrcal_hi cal_source cal_hi 0 rppd w=1u l=37u
xrsel_col vdda sel_col 0 rppd w=1u l=3.5u
xrsel_lo 0 sel_lo 0 rppd w=1u l=3.5u
xrsel_hi 0 sel_hi 0 rppd w=1u l=3.5u
xraz_high vdda az_high 0 rppd w=1u l=3.5u

* AZ is held low and each side's loop is closed outside the core through a copy of
* its auto-zero switch, so that the differential loop can be broken at the gates.
* The copies must keep the size of the core's AZ switches.
xraz 0 az 0 rppd w=1u l=3.5u
xcore col cal_lo cal_hi ramp sel_col sel_lo sel_hi az outp outn vbn vbp vdda 0 comparator_core
xgain outp outn comp vbn vbp vdda 0 comparator_gain
xclose_p feedback_p az_high outp 0 sg13_hv_nmos w=0.5u l=0.45u
xclose_n feedback_n az_high outn 0 sg13_hv_nmos w=0.5u l=0.45u

* break, with opposite injections on the two sides
vinject_p xcore.gatep feedback_p dc 0 ac 0
vinject_n xcore.gaten feedback_n dc 0 ac 0 180
iinject_p 0 feedback_p dc 0 ac 0
iinject_n 0 feedback_n dc 0 ac 0 180

.control
set num_threads=1
save v(xcore.gatep) v(xcore.gaten) v(feedback_p) v(feedback_n) i(vinject_p) i(vinject_n)

* differential loop gain by double injection
alter vinject_p acmag=1
alter vinject_n acmag=1
ac dec 40 1k 10g
let voltage_ratio = -(v(feedback_p) - v(feedback_n))/(v(xcore.gatep) - v(xcore.gaten))
alter vinject_p acmag=0
alter vinject_n acmag=0
alter iinject_p acmag=1
alter iinject_n acmag=1
ac dec 40 1k 10g
let current_ratio = -(i(vinject_p) - i(vinject_n) + 2)/(i(vinject_p) - i(vinject_n))
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_magnitude = mag(loop)
let loop_phase = 180*cph(loop)/pi
meas ac loop_dc find loop_magnitude at=1k
meas ac unity when loop_magnitude=1 fall=1
meas ac phase_at_unity find loop_phase at=unity
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "loop_gain_dc = $&loop_dc"
.endc
.end
