loop gain of the ramp's reference loop
* ramp_core and ramp_sc_resistor come with the ramp's netlist
.include $ROOT/spice/ramp.sp

vdda vdda 0 {vdd}
xbias vbn vbp vdda 0 bias
xcore ramp rst start trim0 trim0 trim0 trim0 trim0 trim5 vbn vbp vdda 0 sum sense ramp_core

* ramp held at v_start, trim code 32
vhigh highsrc 0 {vdd}
rrst highsrc rst 1k
rstart highsrc start 1k
rtrim5 highsrc trim5 1k
vlow lowsrc 0 0
rtrim0 lowsrc trim0 1k

* comparator_core on the ramp in hold, its gates held at their level through 1 TOhm so that the
* operating point has a DC path
xcomparator col 0 0 ramp sel 0 0 0 outp outn vbn vbp vdda 0 comparator_core
vcol colsrc 0 0.9
rcol colsrc col 1k
rsel highsrc sel 1k
vgate gate 0 1
rgatep gate xcomparator.gatep 1t noisy=0
rgaten gate xcomparator.gaten 1t noisy=0

* The switched-capacitor resistor is represented by its mean conductance 2*C_S*f_S, because each of its two
* halves takes C_S*V(sum) from the summing node once per clk/32 period. This holds below the clock, and the
* crossover lies at 1/8 of 3.125 MHz or below. The resistor is set from C_S at the corner, measured below. The
* sampling delay, at most one half period (160 ns), is not in the AC model, so its phase at the crossover is
* subtracted.
rsc sum 0 1meg
xcsample csample 0 cap_cmim w=10.3u l=10.3u
vcsample csample 0 dc 0 ac 1

* loop broken at the amplifier's input, dc closed through the inductor
lbreak sum sense 1g
cinject sense inject 1
vinject inject 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let cs = abs(i(vcsample)) / (2 * pi * 1e6)
let rsc_ohm = 1 / (2 * cs * 3.125e6)
set rsc_value = $&rsc_ohm
alter rsc = $rsc_value
op
let sum_v = v(sum)
let vg_v = v(xcore.vg)
print sum_v vg_v
ac dec 40 10 100meg
let gain = -v(sum) / v(sense)
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac crossover when gain_db=0 fall=1
meas ac phase_at_crossover find phase_deg at=crossover
meas ac dc_gain_db find gain_db at=10
let sampling_deg = 360 * crossover * 160e-9
let phase_margin_deg = 180 + phase_at_crossover - sampling_deg
let crossover_khz = crossover / 1e3
echo "phase_margin_deg = $&phase_margin_deg"
echo "rsc_ohm = $rsc_value"
print crossover_khz dc_gain_db sampling_deg
.endc
.end
