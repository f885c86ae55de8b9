ramp slope at every trim code, the code-32 ramp over a whole signal conversion, and the slope against VDDA
* supply up in 1 us, comparator core auto-zeroed on the ramp until 5.5 us
vdda vdda 0 pwl(0 0 1u {vdd})
xbias vbn vbp vdda 0 bias
xramp ramp rst start ph1 ph2 trim0 trim1 trim2 trim3 trim4 trim5 vbn vbp vdda 0 ramp
xcore col 0 0 ramp sel 0 0 az outp outn vbn vbp vdda 0 comparator_core
vcol colsrc 0 0.9
rcol colsrc col 1k
vsel selsrc 0 {vdd}
rsel selsrc sel 1k
vaz azsrc 0 pwl(0 {vdd} 5.5u {vdd} 5.501u 0)
raz azsrc az 1k

* ramp clock, clk/32 in two phases of 15 clocks each
vph1 ph1src 0 pulse(0 {vdd} 10n 1n 1n 149n 320n)
rph1 ph1src ph1 1k
vph2 ph2src 0 pulse(0 {vdd} 170n 1n 1n 149n 320n)
rph2 ph2src ph2 1k

* v_az until 6 us, v_start from then on
vstart startsrc 0 pwl(0 0 6u 0 6.001u {vdd})
rstart startsrc start 1k

* 64 slots from 8 us, 8 clocks of reset and 56 of ramp each, then one ramp of 760 clocks at code 32
* released at 49.36 us, longer than a signal conversion
vsweep sweepsrc 0 pulse({vdd} 0 8.08u 1n 1n 0.559u 0.64u 64)
vlong rstsrc sweepsrc pwl(0 0 49.36u 0 49.361u {-vdd})
rrst rstsrc rst 1k

* The sweep counts the code down from 63 to 0, a code a slot, 20 ns after the slot's reset begins.
* The sources in series with the five lower bits then hold code 32.
vtrim0 trim0sweep 0 pulse({vdd} 0 8.66u 1n 1n 0.639u 1.28u 32)
vcode0 trim0src trim0sweep pwl(0 0 48.98u 0 48.981u {-vdd})
rtrim0 trim0src trim0 1k
vtrim1 trim1sweep 0 pulse({vdd} 0 9.3u 1n 1n 1.279u 2.56u 16)
vcode1 trim1src trim1sweep pwl(0 0 48.98u 0 48.981u {-vdd})
rtrim1 trim1src trim1 1k
vtrim2 trim2sweep 0 pulse({vdd} 0 10.58u 1n 1n 2.559u 5.12u 8)
vcode2 trim2src trim2sweep pwl(0 0 48.98u 0 48.981u {-vdd})
rtrim2 trim2src trim2 1k
vtrim3 trim3sweep 0 pulse({vdd} 0 13.14u 1n 1n 5.119u 10.24u 4)
vcode3 trim3src trim3sweep pwl(0 0 48.98u 0 48.981u {-vdd})
rtrim3 trim3src trim3 1k
vtrim4 trim4sweep 0 pulse({vdd} 0 18.26u 1n 1n 10.239u 20.48u 2)
vcode4 trim4src trim4sweep pwl(0 0 48.98u 0 48.981u {-vdd})
rtrim4 trim4src trim4 1k
vtrim5 trim5src 0 pulse({vdd} 0 28.5u 1n 1n 20.479u 40.96u)
rtrim5 trim5src trim5 1k

.control
save v(ramp)
tran 10n 57u 0 20n

* slope between counts 24 and 56 of each ramp, one clk/32 period
meas tran level_az find v(ramp) at=5.499u
let slot = 0
while slot < 64
  let t_first = 8.08e-6 + slot * 0.64e-6 + 0.24e-6
  let t_last = t_first + 0.32e-6
  meas tran first find v(ramp) at=$&t_first
  meas tran last find v(ramp) at=$&t_last
  let code = 63 - slot
  let slope = 1e-3 * (last - first) / 0.32e-6
  echo "slope_mv_per_us_$&code = $&slope"
  let slot = slot + 1
end

* the long ramp against the auto-zero level, from 1 ns before its release and then every clock
let k = 0
while k < 761
  let t_sample = 49.36e-6 + k * 10e-9 - 1e-9 * (k eq 0)
  meas tran sample find v(ramp) at=$&t_sample
  let level = 1e3 * (sample - level_az)
  echo "ramp_mv_$&k = $&level"
  let k = k + 1
end

* code 63 again at a supply 3 % higher, written in by the model bench
alterparam vdd = @supply_high@
reset
tran 10n 8.72u 0 20n
meas tran first find v(ramp) at=8.32u
meas tran last find v(ramp) at=8.64u
let slope_high_mv_per_us = 1e-3 * (last - first) / 0.32e-6
echo "slope_high_mv_per_us = $&slope_high_mv_per_us"
.endc
.end
