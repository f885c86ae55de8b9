whole column on a rippled 3.3 V supply, dark reads and a read of 200 e-
* RST_N is released 1 us after the supplies and the shutter empties the
* photodiode. Reads start every 17.5 us: two dark reads, two dark reads on
* 10 mV of 100 kHz ripple, and a read of 200 e-. The second dark read is the
* reference, because the first read after the shutter can lie a few counts
* off the later ones (design notes). 17.5 us is 1.75 ripple
* periods, so the rippled reads start at 0 and 270 degrees, a quadrature
* pair.
.param release=1u shutter=1.2u first_read=4.1u read_period=17.5u transfer=4.96u trim_write=1 ripple_mv=10
.param ripple_start={first_read + 2*read_period} ripple_end={first_read + 4*read_period}
.include $ROOT/benches/column_bench.inc

* supplies rise in 100 ns, because a step stopped the start at slow
bvdda vdda 0 v={vdd} * min(time / 100n, 1) + ((time > {ripple_start}) && (time < {ripple_end}) ? 1e-3 * {ripple_mv} * sin(2 * pi * 1e5 * (time - {ripple_start})) : 0)
xpacket pdbench packet electrons=200 start={first_read + 4*read_period + transfer}

.control
save v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1)
+ v(code0)
* the operating point is skipped, because the ramp runs and several nodes
* float while the controls are at their reset levels
tran 1n 91.6u 0 2n uic
rusage totcputime

* codes at the end of each read
foreach k 0 1 2 3 4
  let when = 4.1u + 17.5u * $k + 15.7u
  let code = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    meas tran level find v(code$bit) at=$&when
    let code = code + (level gt 0.6) * 2^$bit
  end
  let code_$k = code - 2048 * (code ge 1024)
end

* error of the rippled reads in quadrature, in electrons at the corner's gain
let error_counts = sqrt((code_2 - code_1)^2 + (code_3 - code_1)^2)
let counts_per_e = (code_4 - code_1) / 200
let error_e = error_counts / counts_per_e
print code_0 code_1 code_2 code_3 code_4 error_counts counts_per_e error_e
.endc
.end
