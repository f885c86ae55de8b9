whole column on a rippled 3.3 V supply, a dark reference, two rippled dark reads and a read of 200 e-
* RST_N is released 10 us after the supplies and the shutter empties the
* photodiode. The dark reference is read on a clean supply. The ripple starts
* at a zero crossing 1.8 us after that read's end and runs for four whole
* periods, so it has run for 8.6 us when the first rippled conversion
* starts. The rippled reads start 5 us and 22.5 us after the ripple, at 180
* and 90 degrees, a quadrature pair. The read of 200 e- follows on a clean
* supply again.
.param release=10.3u shutter=10.5u first_read=12.4u read_period=17.5u first_gap=5u trim_write=1 ripple_mv=10
.param ripple_start={first_read + read_period} ripple_end={ripple_start + 40u}
.include $ROOT/benches/column_bench.inc

* supplies rise in 100 ns, because a step stopped the start at slow
bvdda vdda 0 v={vdd} * min(time / 100n, 1) + ((time > {ripple_start}) && (time < {ripple_end}) ? 1e-3 * {ripple_mv} * sin(2 * pi * 1e5 * (time - {ripple_start})) : 0)
xpacket pdbench packet electrons=200 start={first_read + 3*read_period + first_gap + 1u}

.control
save v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1)
+ v(code0)
* the operating point is skipped, because the ramp runs and several nodes
* float while the controls are at their reset levels
tran 1n 85.8u 0 2n uic
rusage all

* codes at the end of each read
let first_read = 12.4u
let read_period = 17.5u
let first_gap = 5u
foreach k 0 1 2 3
  let when = first_read + read_period * $k + first_gap * ($k gt 0) + 15.7u
  let code = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    meas tran level find v(code$bit) at=$&when
    let code = code + (level gt 0.6) * 2^$bit
  end
  let code_$k = code - 2048 * (code ge 1024)
end

* error of the rippled reads in quadrature, in electrons at the corner's gain
let error_counts = sqrt((code_1 - code_0)^2 + (code_2 - code_0)^2)
let counts_per_e = (code_3 - code_0) / 200
let error_e = error_counts / counts_per_e
print code_0 code_1 code_2 code_3 error_counts counts_per_e error_e
.endc
.end
