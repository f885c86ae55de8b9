whole column with its sequencer, dark and 200 e- reads at trim code 32
* RST_N is released 1 us after the supplies, then come a dark read and a read
* of 200 e-. The ramp's reference is still settling in the first read, which
* the dark code hardly sees.
.param release=1u first_read=1.5u read_period=15.8u transfer=4.96u
.include $ROOT/benches/column_bench.inc

vdda vdda 0 {vdd}
xpacket pdbench packet electrons=200 start={first_read + read_period + transfer}

.control
save v(col) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0)
* the operating point is skipped, because the ramp runs and several nodes
* float while the controls are at their reset levels
tran 1n 33.2u 0 10n uic
rusage totcputime

* codes at the end of each read
foreach k 0 1
  let when = 1.5u + 15.8u * $k + 15.7u
  let code = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    meas tran level find v(code$bit) at=$&when
    let code = code + (level gt 0.6) * 2^$bit
  end
  let code_$k = code - 2048 * (code ge 1024)
end
let dark_code = code_0
let signal_code = code_1 - code_0
print dark_code signal_code

* settling of the dark read, with 40 ns for the sequencer's latency: COL's
* movement over the 80 ns from AZ opening to the reset conversion, and over
* the 300 ns before the signal conversion
let start = 1.5u + 40n
let az_open = start + 3.5u
let reset_start = start + 3.58u
let signal_early = start + 8.14u
let signal_start = start + 8.44u
meas tran col_az find v(col) at=$&az_open
meas tran col_reset_start find v(col) at=$&reset_start
meas tran col_signal_early find v(col) at=$&signal_early
meas tran col_signal_start find v(col) at=$&signal_start
let settle_az_uv = 1e6 * abs(col_az - col_reset_start)
let settle_signal_uv = 1e6 * abs(col_signal_early - col_signal_start)
print settle_az_uv settle_signal_uv
.endc
.end
