sequencer energy: the synthesised sequencer at transistor level, idle and in a read
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/synth/sequencer.sp

vddd vddd 0 {vddd}

* clock from a kit buffer on vddd, so that its load is paid by the supply
vclk clk_source 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk_in 500
xclk clk clk_in vddd 0 sg13g2_buf_8

* sequencer released before the first rising edge at 5 ns, and the divider
* before the second, so that PH1 first rises at 35 ns inside the idle clocks
vrst rst_source 0 pwl(0 0 1n 0 1.1n {vddd})
rrst rst_source rst_n 500
vdiv div_source 0 pwl(0 0 10n 0 10.1n {vddd})
rdiv div_source div_rst_n 500

* trim code 37 held on TRIM_IN, loaded by TRIM_WR at the reset release
vwr wr_source 0 pwl(0 {vddd} 28n {vddd} 28.1n 0)
rwr wr_source trim_wr 500
vhigh high_source 0 {vddd}
rtrim5 high_source trim_in5 500
rtrim4 0 trim_in4 500
rtrim3 0 trim_in3 500
rtrim2 high_source trim_in2 500
rtrim1 0 trim_in1 500
rtrim0 high_source trim_in0 500

* idle until the read, sampled by the clock edge at 115 ns
vread read_source 0 pwl(0 0 113.5n 0 113.6n {vddd} 119n {vddd} 119.1n 0)
rread read_source read 500
rstep 0 step 500
rshutter 0 shutter 500
rcomp 0 comp_lv 500

xsequencer clk rst rst_n div_rst_n read step shutter trim_wr trim_in5 trim_in4 trim_in3 trim_in2
+ trim_in1 trim_in0 comp_lv tx sel az sel_col sel_lo sel_hi ramp_rst ramp_start ph1 ph2
+ trim5 trim4 trim3 trim2 trim1 trim0
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ code_valid cal_done cal_fail vddd 0 sequencer

* output cells and their wiring
xw_rst rst 0 cparasitic c=5f
xw_tx tx 0 cparasitic c=5f
xw_sel sel 0 cparasitic c=5f
xw_az az 0 cparasitic c=5f
xw_sel_col sel_col 0 cparasitic c=5f
xw_sel_lo sel_lo 0 cparasitic c=5f
xw_sel_hi sel_hi 0 cparasitic c=5f
xw_ramp_rst ramp_rst 0 cparasitic c=5f
xw_ramp_start ramp_start 0 cparasitic c=5f
xw_ph1 ph1 0 cparasitic c=5f
xw_ph2 ph2 0 cparasitic c=5f
xw_trim5 trim5 0 cparasitic c=5f
xw_trim4 trim4 0 cparasitic c=5f
xw_trim3 trim3 0 cparasitic c=5f
xw_trim2 trim2 0 cparasitic c=5f
xw_trim1 trim1 0 cparasitic c=5f
xw_trim0 trim0 0 cparasitic c=5f
xw_code10 code10 0 cparasitic c=2f
xw_code9 code9 0 cparasitic c=2f
xw_code8 code8 0 cparasitic c=2f
xw_code7 code7 0 cparasitic c=2f
xw_code6 code6 0 cparasitic c=2f
xw_code5 code5 0 cparasitic c=2f
xw_code4 code4 0 cparasitic c=2f
xw_code3 code3 0 cparasitic c=2f
xw_code2 code2 0 cparasitic c=2f
xw_code1 code1 0 cparasitic c=2f
xw_code0 code0 0 cparasitic c=2f
xw_code_valid code_valid 0 cparasitic c=2f
xw_cal_done cal_done 0 cparasitic c=2f
xw_cal_fail cal_fail 0 cparasitic c=2f
xwclk clk 0 cparasitic c=20f

* A relative tolerance of 3e-4 kept the energies per clock within 1 % of a
* run at 1e-4 in 60 % of its time. KLU factors the matrix of 4000
* transistors five times faster than the default solver.
.option reltol=3e-4 klu

.control
save i(vddd) v(vddd) v(cal_done) v(cal_fail) v(rst) v(sel) v(az) v(sel_col) v(tx) v(ramp_rst)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* the resets hold every register, so the run starts from zero
tran 1n 205n 0 10n uic
rusage totcputime

* Eight clocks each, from 2 ns before a rising edge. Eight clocks toggle
* bits 0 to 3 of the divider and of the phase counter as often as a long
* run does, and the higher bits and the edges of PH1 and PH2 differ from it
* by about one toggle of a flip-flop. Against sixteen clocks each, the idle
* figure fell by 1.4 % and the read figure rose by 0.7 %.
let idle_start = 33n
let idle_end = 113n
let read_start = 123n
let read_end = 203n
meas tran idle_charge integ i(vddd) from=$&idle_start to=$&idle_end
meas tran read_charge integ i(vddd) from=$&read_start to=$&read_end
let idle_clocks = (idle_end - idle_start) / 10n
let read_clocks = (read_end - read_start) / 10n

* state after the trim load and in the read's reset phase
meas tran cal_done_v find v(cal_done) at=110n
meas tran cal_fail_v find v(cal_fail) at=110n
meas tran trim5_v find v(trim5) at=110n
meas tran trim4_v find v(trim4) at=110n
meas tran trim3_v find v(trim3) at=110n
meas tran trim2_v find v(trim2) at=110n
meas tran trim1_v find v(trim1) at=110n
meas tran trim0_v find v(trim0) at=110n
meas tran rst_idle_v find v(rst) at=110n
meas tran rst_read_v find v(rst) at=200n
meas tran sel_read_v find v(sel) at=200n
meas tran az_read_v find v(az) at=200n
meas tran sel_col_read_v find v(sel_col) at=200n
meas tran tx_read_v find v(tx) at=200n
meas tran ramp_rst_read_v find v(ramp_rst) at=200n

let half = v(vddd)[0] / 2
let trim_code = 32*(trim5_v gt half) + 16*(trim4_v gt half) + 8*(trim3_v gt half) + 4*(trim2_v gt half) + 2*(trim1_v gt half) + (trim0_v gt half)
let idle_controls = 2*(cal_done_v gt half) + (cal_fail_v gt half) + 4*(rst_idle_v gt half)
let read_controls = 32*(rst_read_v gt half) + 16*(sel_read_v gt half) + 8*(az_read_v gt half) + 4*(sel_col_read_v gt half) + 2*(tx_read_v gt half) + (ramp_rst_read_v gt half)
let supply_v = v(vddd)[0]
echo "trim_code = $&trim_code"
echo "idle_controls = $&idle_controls"
echo "read_controls = $&read_controls"
echo "supply_v = $&supply_v"
echo "idle_charge_c = $&idle_charge"
echo "idle_clocks = $&idle_clocks"
echo "read_charge_c = $&read_charge"
echo "read_clocks = $&read_clocks"
.endc
.end
