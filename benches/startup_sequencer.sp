ramp slope of the search's first trial, 10 us after a 1 us rise of VDDA, whole column with its sequencer
* The clock and the two-phase ramp clock run from the start, so PH1 and PH2
* reach the ramp from the sequencer through their level shifters while VDDA
* rises. RST_N is released without TRIM_WR, so the search starts with its
* first trial at trim code 32, whose ramp is released about 11 us after the
* start of the rise.
.param release=10.6u
.csparam release={release}
.include $ROOT/spice/logic_pins.sp
.include $ROOT/spice/column.sp
.include $ROOT/benches/photodiode.inc

vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})

* clock as in the whole-column decks
vclk clk_source 0 sin({vddd/2} {vddd/2} 100meg 0 0 -90)
rclk clk_source clk 500

vdiv div_source 0 pwl(0 0 10n 0 10.1n {vddd})
rdiv div_source div_rst_n 500
vrst rst_source 0 pwl(0 0 {release} 0 {release + 0.1n} {vddd})
rrst rst_source rst_n 500
rwr 0 trim_wr 500
rread 0 read 500
rstep 0 step 500
rshutter 0 shutter 500
rtrim5 0 trim_in5 500
rtrim4 0 trim_in4 500
rtrim3 0 trim_in3 500
rtrim2 0 trim_in2 500
rtrim1 0 trim_in1 500
rtrim0 0 trim_in0 500

* calibration levels 32 mV apart
vcal_lo cal_lo_source 0 1.0
vcal_hi cal_hi_source 0 1.032
xrcal_lo cal_lo_source cal_lo 0 rppd w=1u l=37u
xrcal_hi cal_hi_source cal_hi 0 rppd w=1u l=37u

vpd pd pdbench 0
xdiode pdbench sn photodiode settle=1u

xcolumn pd sn col ramp cal_lo cal_hi comp_lv rst_lv tx_lv sel_lv az_lv sel_col_lv sel_lo_lv sel_hi_lv
+ ramp_rst_lv ramp_start_lv ph1_lv ph2_lv trim5_lv trim4_lv trim3_lv trim2_lv trim1_lv trim0_lv
+ vdda 0 vddd 0 column

xlogic clk rst_n div_rst_n read step shutter trim_wr trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ comp_lv rst_lv tx_lv sel_lv az_lv sel_col_lv sel_lo_lv sel_hi_lv ramp_rst_lv ramp_start_lv ph1_lv ph2_lv
+ trim5_lv trim4_lv trim3_lv trim2_lv trim1_lv trim0_lv
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ code_valid cal_done cal_fail vddd 0 column_logic_pins

.option reltol=2e-3 xtrtol=7

.control
save v(ramp) v(ramp_rst_lv) v(trim5_lv) v(trim4_lv)
* the operating point is skipped, because the supplies start from zero
tran 1n 12.4u 0 2n uic
rusage totcputime

* first trial: the ramp's release, then 80 clocks of slope from 20 clocks after it
meas tran first_release when v(ramp_rst_lv)=0.6 fall=1 td=$&release
let early = first_release + 200n
let late = first_release + 1u
meas tran ramp_early find v(ramp) at=$&early
meas tran ramp_late find v(ramp) at=$&late
meas tran trim5 find v(trim5_lv) at=$&early
meas tran trim4 find v(trim4_lv) at=$&early
let trial_code_32 = (trim5 gt 0.6) * (trim4 lt 0.6)
let start_us = first_release * 1e6
let early_slope = 1e-3 * (ramp_late - ramp_early) / 0.8e-6
let slope_ratio = early_slope / 25
print start_us trial_code_32 early_slope slope_ratio
.endc
.end
