logic demo: reset, trim load and the start of a read
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/logic_pins.sp

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock, 100 MHz with 100 ps edges
vclk clk_source 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 500

* resets, the divider first
vdiv div_source 0 pwl(0 0 10n 0 10.1n {vddd})
rdiv div_source div_rst_n 500
vrst rst_source 0 pwl(0 0 30n 0 30.1n {vddd})
rrst rst_source rst_n 500

* trim code 37 held on TRIM_IN, loaded by TRIM_WR at the reset release
vwr wr_source 0 pwl(0 {vddd} 60n {vddd} 60.1n 0)
rwr wr_source trim_wr 500
vhigh high_source 0 {vddd}
rtrim5 high_source trim_in5 500
rtrim4 0 trim_in4 500
rtrim3 0 trim_in3 500
rtrim2 high_source trim_in2 500
rtrim1 0 trim_in1 500
rtrim0 high_source trim_in0 500

* one read, sampled by the clock edge at 75 ns
vread read_source 0 pwl(0 0 71n 0 71.1n {vddd} 81n {vddd} 81.1n 0)
rread read_source read 500
rstep 0 step 500
rshutter 0 shutter 500
rcomp 0 comp_lv 500

xlogic clk rst_n div_rst_n read step shutter trim_wr trim_in5 trim_in4 trim_in3 trim_in2 trim_in1
+ trim_in0 comp_lv rst tx sel az sel_col sel_lo sel_hi ramp_rst ramp_start ph1 ph2
+ trim5 trim4 trim3 trim2 trim1 trim0
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ code_valid cal_done cal_fail vddd 0 column_logic_pins

* level shifters on the control lines
xup_rst rst rst_hv vdda vddd 0 level_up
xup_tx tx tx_hv vdda vddd 0 level_up
xup_sel sel sel_hv vdda vddd 0 level_up
xup_az az az_hv vdda vddd 0 level_up
xup_sel_col sel_col sel_col_hv vdda vddd 0 level_up
xup_sel_lo sel_lo sel_lo_hv vdda vddd 0 level_up
xup_sel_hi sel_hi sel_hi_hv vdda vddd 0 level_up
xup_ramp_rst ramp_rst ramp_rst_hv vdda vddd 0 level_up
xup_ramp_start ramp_start ramp_start_hv vdda vddd 0 level_up
xup_ph1 ph1 ph1_hv vdda vddd 0 level_up
xup_ph2 ph2 ph2_hv vdda vddd 0 level_up
xup_trim5 trim5 trim5_hv vdda vddd 0 level_up
xup_trim4 trim4 trim4_hv vdda vddd 0 level_up
xup_trim3 trim3 trim3_hv vdda vddd 0 level_up
xup_trim2 trim2 trim2_hv vdda vddd 0 level_up
xup_trim1 trim1 trim1_hv vdda vddd 0 level_up
xup_trim0 trim0 trim0_hv vdda vddd 0 level_up

* readout wiring off the column
xw_code_valid code_valid 0 cparasitic c=10f
xw_cal_done cal_done 0 cparasitic c=10f
xw_cal_fail cal_fail 0 cparasitic c=10f
xw_code0 code0 0 cparasitic c=10f

.control
save v(rst) v(sel) v(az) v(sel_col) v(tx) v(ramp_rst) v(ramp_start) v(cal_done) v(cal_fail)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(ph1) v(ph1_hv) v(rst_hv) v(code_valid)
tran 100p 650n

* after the trim load
meas tran cal_done_v find v(cal_done) at=70n
meas tran cal_fail_v find v(cal_fail) at=70n
meas tran ramp_rst_idle_v find v(ramp_rst) at=70n
meas tran trim5_v find v(trim5) at=70n
meas tran trim4_v find v(trim4) at=70n
meas tran trim3_v find v(trim3) at=70n
meas tran trim2_v find v(trim2) at=70n
meas tran trim1_v find v(trim1) at=70n
meas tran trim0_v find v(trim0) at=70n

* reset phase of the read
meas tran rst_reset_v find v(rst) at=300n
meas tran rst_hv_reset_v find v(rst_hv) at=300n
meas tran sel_reset_v find v(sel) at=300n
meas tran az_reset_v find v(az) at=300n
meas tran sel_col_reset_v find v(sel_col) at=300n
meas tran tx_reset_v find v(tx) at=300n

* settle phase
meas tran rst_settle_v find v(rst) at=630n
meas tran az_settle_v find v(az) at=630n
meas tran code_valid_settle_v find v(code_valid) at=630n

* reset phase length and ramp clock
meas tran rst_high_time trig v(rst) val=0.5 rise=1 targ v(rst) val=0.5 fall=1
meas tran ph1_period_time trig v(ph1) val=0.5 rise=3 targ v(ph1) val=0.5 rise=4
meas tran ph1_high_time trig v(ph1) val=0.5 rise=3 targ v(ph1) val=0.5 fall=3

let trim_code = 32*(trim5_v gt 0.6) + 16*(trim4_v gt 0.6) + 8*(trim3_v gt 0.6) + 4*(trim2_v gt 0.6) + 2*(trim1_v gt 0.6) + (trim0_v gt 0.6)
let rst_high = rst_high_time * 1e9
let ph1_period = ph1_period_time * 1e9
let ph1_high = ph1_high_time * 1e9
echo "trim_code = $&trim_code"
echo "rst_high_ns = $&rst_high"
echo "ph1_period_ns = $&ph1_period"
echo "ph1_high_ns = $&ph1_high"
.endc
.end
