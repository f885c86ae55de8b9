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

* ramp clock, clk/32 in two non-overlapping phases of 15 clocks each, as the sequencer makes them
vph1 ph1src 0 pulse(0 {vdd} 10n 1n 1n 149n 320n)
rph1 ph1src ph1 1k
vph2 ph2src 0 pulse(0 {vdd} 170n 1n 1n 149n 320n)
rph2 ph2src ph2 1k

* v_az until 6 us, v_start from then on
vstart startsrc 0 pwl(0 0 6u 0 6.001u {vdd})
rstart startsrc start 1k

* The three reset sources are in series. The trial source stays high after its six pulses, the sweep
* source pulls the sum low for each ramp of the sweep and then stops, and the last source releases one long ramp.
* six trials at code 63, the largest excursion, from 8 us, 8 clocks of reset and 184 of ramp each
vtrial trialsrc 0 pulse({vdd} 0 8.08u 1n 1n 1.839u 1.92u 6)
* then 64 slots from 19.76 us, 8 clocks of reset and 56 of ramp each, short to keep the run near 2 CPU minutes
vsweep sweepsrc trialsrc pulse(0 {-vdd} 19.84u 1n 1n 0.559u 0.64u 64)
* last, one ramp of 160 clocks at code 32 from 61.12 us, for its linearity
vlinear rstsrc sweepsrc pwl(0 0 61.12u 0 61.121u {-vdd})
rrst rstsrc rst 1k

* the sweep counts the code down from 63 to 0, one code a slot, so that any drift left from start-up lowers the steps it reports
* The code pulses end with the sweep, and the sources in series with the five lower bits then hold code 32.
* Each code changes 20 ns after its slot's reset begins, because a code change on the reset's edge stopped
* the run with too small a time step at ff with wcs passives, 3.63 V and -20 C.
vtrim0 trim0sweep 0 pulse({vdd} 0 20.42u 1n 1n 0.639u 1.28u 32)
vcode0 trim0src trim0sweep pwl(0 0 60.74u 0 60.741u {-vdd})
rtrim0 trim0src trim0 1k
vtrim1 trim1sweep 0 pulse({vdd} 0 21.06u 1n 1n 1.279u 2.56u 16)
vcode1 trim1src trim1sweep pwl(0 0 60.74u 0 60.741u {-vdd})
rtrim1 trim1src trim1 1k
vtrim2 trim2sweep 0 pulse({vdd} 0 22.34u 1n 1n 2.559u 5.12u 8)
vcode2 trim2src trim2sweep pwl(0 0 60.74u 0 60.741u {-vdd})
rtrim2 trim2src trim2 1k
vtrim3 trim3sweep 0 pulse({vdd} 0 24.9u 1n 1n 5.119u 10.24u 4)
vcode3 trim3src trim3sweep pwl(0 0 60.74u 0 60.741u {-vdd})
rtrim3 trim3src trim3 1k
vtrim4 trim4sweep 0 pulse({vdd} 0 30.02u 1n 1n 10.239u 20.48u 2)
vcode4 trim4src trim4sweep pwl(0 0 60.74u 0 60.741u {-vdd})
rtrim4 trim4src trim4 1k
vtrim5 trim5src 0 pulse({vdd} 0 40.26u 1n 1n 20.479u 40.96u)
rtrim5 trim5src trim5 1k

.control
save v(ramp)
tran 10n 62.72u 0 40n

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

* slope between counts 24 and 56 of each ramp, one clk/32 period
let slope = vector(64)
let slot = 0
while slot < 64
  let t_first = 19.76e-6 + slot * 0.64e-6 + 0.08e-6 + 0.24e-6
  let t_last = t_first + 0.32e-6
  meas tran first find v(ramp) at=$&t_first
  meas tran last find v(ramp) at=$&t_last
  let code = 63 - slot
  let slope[code] = 1e-3 * (last - first) / 0.32e-6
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

* peak deviation of the code-32 ramp from its straight-line fit over counts 24 to 152, sampled every 5 ns
let sample_count = 257
let offset = vector(sample_count)
let ramp_level = vector(sample_count)
let k = 0
while k < sample_count
  let t_sample = 61.36e-6 + k * 5e-9
  meas tran sample find v(ramp) at=$&t_sample
  let ramp_level[k] = sample
  let k = k + 1
end
let centred = offset - mean(offset)
let fit_slope = mean(centred * ramp_level) / mean(centred * centred)
let deviation = ramp_level - mean(ramp_level) - fit_slope * centred
let linearity_uv = 1e6 * vecmax(abs(deviation))
echo "linearity_uv = $&linearity_uv"
.endc
.end
