ramp slope at every trim code and six trial excursions
* supply up in 1 us, the trials start once the reference has settled
vdda vdda 0 pwl(0 0 1u {vdd})
xbias vbn vbp vdda 0 bias
xramp ramp rst start ph1 ph2 trim0 trim1 trim2 trim3 trim4 trim5 vbn vbp vdda 0 ramp

* comparator_core on the ramp, auto-zeroed until 5.5 us and in hold from then on
xcore col 0 0 ramp sel 0 0 az outp outn vbn vbp vdda 0 comparator_core
vcol colsrc 0 0.9
rcol colsrc col 1k
vsel selsrc 0 {vdd}
rsel selsrc sel 1k
vaz azsrc 0 pwl(0 {vdd} 5.5u {vdd} 5.501u 0)
raz azsrc az 1k

* ramp clock, clk/8 in two non-overlapping phases
vph1 ph1src 0 pulse(0 {vdd} 2n 1n 1n 34n 80n)
rph1 ph1src ph1 1k
vph2 ph2src 0 pulse(0 {vdd} 42n 1n 1n 34n 80n)
rph2 ph2src ph2 1k

* v_az until 6 us, v_start from then on
vstart startsrc 0 pwl(0 0 6u 0 6.001u {vdd})
rstart startsrc start 1k

* The two reset sources are in series. The trial source stays high after its six pulses, and the sweep
* source pulls the sum low for each ramp of the sweep.
* six trials at code 63, the largest excursion, from 8 us, 8 clocks of reset and 184 of ramp each
vtrial trialsrc 0 pulse({vdd} 0 8.08u 1n 1n 1.839u 1.92u 6)
* then 64 slots from 19.76 us, 8 clocks of reset and 48 of ramp each, short to keep the run near 3 CPU minutes
vsweep rstsrc trialsrc pulse(0 {-vdd} 19.84u 1n 1n 0.479u 0.56u)
rrst rstsrc rst 1k

* the sweep counts the code down from 63 to 0, one code a slot, so that any drift left from start-up lowers the steps it reports
vtrim0 trim0src 0 pulse({vdd} 0 20.32u 1n 1n 0.559u 1.12u)
rtrim0 trim0src trim0 1k
vtrim1 trim1src 0 pulse({vdd} 0 20.88u 1n 1n 1.119u 2.24u)
rtrim1 trim1src trim1 1k
vtrim2 trim2src 0 pulse({vdd} 0 22u 1n 1n 2.239u 4.48u)
rtrim2 trim2src trim2 1k
vtrim3 trim3src 0 pulse({vdd} 0 24.24u 1n 1n 4.479u 8.96u)
rtrim3 trim3src trim3 1k
vtrim4 trim4src 0 pulse({vdd} 0 28.72u 1n 1n 8.959u 17.92u)
rtrim4 trim4src trim4 1k
vtrim5 trim5src 0 pulse({vdd} 0 37.68u 1n 1n 17.919u 35.84u)
rtrim5 trim5src trim5 1k

.control
save v(ramp)
tran 10n 55.65u 0 40n

meas tran level_az find v(ramp) at=5.999u
meas tran level_start find v(ramp) at=7.999u
let start_step_mv = 1e3 * (level_az - level_start)
echo "start_step_mv = $&start_step_mv"

* kick of the reset switch at the first release, from the level held before it and the ramp
* extrapolated back from 100 and 300 ns after it
meas tran held find v(ramp) at=8.079u
meas tran early find v(ramp) at=8.18u
meas tran late find v(ramp) at=8.38u
let kick_mv = 1e3 * (held - (early - (late - early) / 2))
echo "kick_mv = $&kick_mv"
let pedestal_kick_mv = start_step_mv + kick_mv
echo "pedestal_kick_mv = $&pedestal_kick_mv"

* start levels, taken 1 ns before each release
let trial = 1
while trial <= 6
  let t_release = 8.079e-6 + (trial - 1) * 1.92e-6
  meas tran level find v(ramp) at=$&t_release
  let start_error = 1e6 * abs(level - level_start)
  echo "start_error_uv_$&trial = $&start_error"
  let trial = trial + 1
end

* slope between counts 24 and 48 of each ramp, a whole number of clk/8 periods
let slope = vector(64)
let slot = 0
while slot < 64
  let t_first = 19.76e-6 + slot * 0.56e-6 + 0.08e-6 + 0.24e-6
  let t_last = t_first + 0.24e-6
  meas tran first find v(ramp) at=$&t_first
  meas tran last find v(ramp) at=$&t_last
  let code = 63 - slot
  let slope[code] = 1e-3 * (last - first) / 0.24e-6
  let slot = slot + 1
end

let step_pct = 100 * (slope[1,63] / slope[0,62] - 1)
let min_step_pct = vecmin(step_pct)
let code0_ratio = slope[0] / slope[32]
let code63_ratio = slope[63] / slope[32]
let code0_to_target = slope[0] / 25
let code63_to_target = slope[63] / 25
let slope32_mv_per_us = slope[32]
echo "code0_ratio = $&code0_ratio"
echo "code63_ratio = $&code63_ratio"
echo "code0_to_target = $&code0_to_target"
echo "code63_to_target = $&code63_to_target"
echo "min_step_pct = $&min_step_pct"
echo "slope32_mv_per_us = $&slope32_mv_per_us"
.endc
.end
