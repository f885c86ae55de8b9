ramp slope at trim code 32 after a 1 us rise of VDDA
vdda vdda 0 pwl(0 0 1u {vdd})
xbias vbn vbp vdda 0 bias
xramp ramp rst start ph1 ph2 trim0 trim1 trim2 trim3 trim4 trim5 vbn vbp vdda 0 ramp

* comparator_core on the ramp, auto-zeroed until 5 us and in hold from then on
xcomparator col 0 0 ramp sel 0 0 az outp outn vbn vbp vdda 0 comparator_core
vcol colsrc 0 0.9
rcol colsrc col 1k
rsel startsrc sel 1k
vaz azsrc 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
raz azsrc az 1k

* The clock runs from the start. Its sources and the control levels swing to the final supply at once, so they
* stand above VDDA during its rise, where the level shifters would follow VDDA.
vph1 ph1src 0 pulse(0 {vdd} 10n 1n 1n 149n 320n)
rph1 ph1src ph1 1k
vph2 ph2src 0 pulse(0 {vdd} 170n 1n 1n 149n 320n)
rph2 ph2src ph2 1k

* v_start, trim code 32
vstart startsrc 0 {vdd}
rstart startsrc start 1k
vlow lowsrc 0 0
rtrim0 lowsrc trim0 1k
rtrim1 lowsrc trim1 1k
rtrim2 lowsrc trim2 1k
rtrim3 lowsrc trim3 1k
rtrim4 lowsrc trim4 1k
vhigh highsrc 0 {vdd}
rtrim5 highsrc trim5 1k

* a first ramp 10 us after the rise and a settled one at 40 us, 180 clocks each
vrst rstsrc 0 pwl(0 {vdd} 11.04u {vdd} 11.041u 0 12.84u 0 12.841u {vdd} 40u {vdd} 40.001u 0)
rrst rstsrc rst 1k

.control
save v(ramp)
tran 10n 41.6u 0 40n

meas tran early_first find v(ramp) at=11.28u
meas tran early_last find v(ramp) at=12.56u
meas tran settled_first find v(ramp) at=40.24u
meas tran settled_last find v(ramp) at=41.52u
let early_slope = 1e-3 * (early_last - early_first) / 1.28e-6
let settled_slope = 1e-3 * (settled_last - settled_first) / 1.28e-6
let slope_ratio = early_slope / 25
let slope_ratio_settled = early_slope / settled_slope
echo "slope_ratio = $&slope_ratio"
echo "slope_ratio_settled = $&slope_ratio_settled"
print early_slope settled_slope
.endc
.end
