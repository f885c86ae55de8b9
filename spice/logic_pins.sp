.subckt column_logic_pins CLK RST_N DIV_RST_N READ STEP SHUTTER TRIM_WR TRIM_IN5 TRIM_IN4 TRIM_IN3
+ TRIM_IN2 TRIM_IN1 TRIM_IN0 COMP_LV RST TX SEL AZ SEL_COL SEL_LO SEL_HI RAMP_RST RAMP_START PH1 PH2
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1
+ CODE0 CODE_VALID CAL_DONE CAL_FAIL VDDD VSSD

* input cell on the comparator's output. The bench-facing inputs and outputs
* meet the bridges directly: a kit cell on CLK and on every CODE bit doubled
* the CPU time of a whole-column read and touches no analog block.
xin_comp_lv buffered_comp_lv COMP_LV VDDD VSSD sg13g2_buf_1

* analog to digital
abridge_in [ CLK RST_N DIV_RST_N READ STEP SHUTTER
+ TRIM_WR TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2
+ TRIM_IN1 TRIM_IN0 buffered_comp_lv ] [ digital_clk digital_rst_n
+ digital_div_rst_n digital_read digital_step digital_shutter digital_trim_wr digital_trim_in5
+ digital_trim_in4 digital_trim_in3 digital_trim_in2 digital_trim_in1 digital_trim_in0
+ digital_comp_lv ] logic_input

* sequencer in icarus
alogic [ digital_clk digital_rst_n digital_div_rst_n digital_read digital_step digital_shutter
+ digital_trim_wr digital_trim_in5 digital_trim_in4 digital_trim_in3 digital_trim_in2 digital_trim_in1
+ digital_trim_in0 digital_comp_lv ] [ digital_rst digital_tx digital_sel digital_az digital_sel_col
+ digital_sel_lo digital_sel_hi digital_ramp_rst digital_ramp_start digital_ph1 digital_ph2
+ digital_trim5 digital_trim4 digital_trim3 digital_trim2 digital_trim1 digital_trim0 digital_code10
+ digital_code9 digital_code8 digital_code7 digital_code6 digital_code5 digital_code4 digital_code3
+ digital_code2 digital_code1 digital_code0 digital_code_valid digital_cal_done digital_cal_fail ]
+ logic_core

* digital to analog
abridge_out [ digital_rst digital_tx digital_sel digital_az digital_sel_col digital_sel_lo
+ digital_sel_hi digital_ramp_rst digital_ramp_start digital_ph1 digital_ph2 digital_trim5
+ digital_trim4 digital_trim3 digital_trim2 digital_trim1 digital_trim0 digital_code10 digital_code9
+ digital_code8 digital_code7 digital_code6 digital_code5 digital_code4 digital_code3 digital_code2
+ digital_code1 digital_code0 digital_code_valid digital_cal_done digital_cal_fail ] [ driven_rst
+ driven_tx driven_sel driven_az driven_sel_col driven_sel_lo driven_sel_hi driven_ramp_rst
+ driven_ramp_start driven_ph1 driven_ph2 driven_trim5 driven_trim4 driven_trim3 driven_trim2
+ driven_trim1 driven_trim0 CODE10 CODE9 CODE8 CODE7 CODE6
+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CODE_VALID
+ CAL_DONE CAL_FAIL ] logic_output

* output cells into the level shifters
xout_rst RST driven_rst VDDD VSSD sg13g2_buf_2
xout_tx TX driven_tx VDDD VSSD sg13g2_buf_2
xout_sel SEL driven_sel VDDD VSSD sg13g2_buf_2
xout_az AZ driven_az VDDD VSSD sg13g2_buf_2
xout_sel_col SEL_COL driven_sel_col VDDD VSSD sg13g2_buf_2
xout_sel_lo SEL_LO driven_sel_lo VDDD VSSD sg13g2_buf_2
xout_sel_hi SEL_HI driven_sel_hi VDDD VSSD sg13g2_buf_2
xout_ramp_rst RAMP_RST driven_ramp_rst VDDD VSSD sg13g2_buf_2
xout_ramp_start RAMP_START driven_ramp_start VDDD VSSD sg13g2_buf_2
xout_ph1 PH1 driven_ph1 VDDD VSSD sg13g2_buf_2
xout_ph2 PH2 driven_ph2 VDDD VSSD sg13g2_buf_2
xout_trim5 TRIM5 driven_trim5 VDDD VSSD sg13g2_buf_2
xout_trim4 TRIM4 driven_trim4 VDDD VSSD sg13g2_buf_2
xout_trim3 TRIM3 driven_trim3 VDDD VSSD sg13g2_buf_2
xout_trim2 TRIM2 driven_trim2 VDDD VSSD sg13g2_buf_2
xout_trim1 TRIM1 driven_trim1 VDDD VSSD sg13g2_buf_2
xout_trim0 TRIM0 driven_trim0 VDDD VSSD sg13g2_buf_2

* bridges and the cosimulation at 50 ps, because XSPICE defaults to 1 ns
* one input threshold, because a clock passing through an unknown state gives Icarus two rising edges
.model logic_input adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p
.model logic_output dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50p t_fall=50p input_load=1f
.model logic_core d_cosim simulation="ivlng" delay=50p sim_args=["$ROOT/build/logic/column_logic.vvp"]
.ends
