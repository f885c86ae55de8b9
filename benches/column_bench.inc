* bench around the whole column: with trim_write 1 TRIM_WR is held at the
* release of RST_N, so no search runs. One shutter empties the photodiode,
* and READ rises at first_read and then every read_period, the second
* request first_gap later. The deck sets these parameters, VDDA and the
* packet.
*
* The start follows the datasheet's start-up rules: DIV_RST_N is released
* once VDDD is up, and RST_N at least 10 us after it and after VDDA.
.param div_release=0.2u
.include $ROOT/spice/logic_pins.sp
.include $ROOT/spice/column.sp
.include $ROOT/benches/photodiode.inc

vddd vddd 0 pwl(0 0 100n {vddd})

* clock, a 100 MHz sine from 500 Ohm that the sequencer's input squares at
* half VDDD. A pulse source puts four breakpoints in every period, each
* followed by a dozen short steps, which doubled the cost of a read. The
* sine has none, so the deck caps the time step at 2 ns and every clock
* edge lands within one step of its crossing.
vclk clk_source 0 sin({vddd/2} {vddd/2} 100meg 0 0 -90)
rclk clk_source clk 500

* the divider first, then the sequencer
vdiv div_source 0 pwl(0 0 {div_release} 0 {div_release + 0.1n} {vddd})
rdiv div_source div_rst_n 500
vrst rst_source 0 pwl(0 0 {release} 0 {release + 0.1n} {vddd})
rrst rst_source rst_n 500
vwr wr_source 0 pwl(0 {vddd*trim_write} {release + 0.1u} {vddd*trim_write} {release + 0.1u + 0.1n} 0)
rwr wr_source trim_wr 500

* trim code 32
vhigh high_source 0 {vddd}
rtrim5 high_source trim_in5 500
rtrim4 0 trim_in4 500
rtrim3 0 trim_in3 500
rtrim2 0 trim_in2 500
rtrim1 0 trim_in1 500
rtrim0 0 trim_in0 500

* one shutter, then the read requests
vshutter shutter_source 0 pwl(0 0 {shutter} 0 {shutter + 0.1n} {vddd} {shutter + 20n} {vddd} {shutter + 20.1n} 0)
rshutter shutter_source shutter 500
* four read requests
.param read1={first_read + read_period + first_gap} read2={read1 + read_period} read3={read2 + read_period}
vread read_source 0 pwl(0 0 {first_read} 0 {first_read + 0.1n} {vddd} {first_read + 20n} {vddd} {first_read + 20.1n} 0
+ {read1} 0 {read1 + 0.1n} {vddd} {read1 + 20n} {vddd} {read1 + 20.1n} 0
+ {read2} 0 {read2 + 0.1n} {vddd} {read2 + 20n} {vddd} {read2 + 20.1n} 0
+ {read3} 0 {read3 + 0.1n} {vddd} {read3 + 20n} {vddd} {read3 + 20.1n} 0)
rread read_source read 500
rstep 0 step 500

* calibration levels 32 mV apart
vcal_lo cal_lo_source 0 1.0
vcal_hi cal_hi_source 0 1.032
xrcal_lo cal_lo_source cal_lo 0 rppd w=1u l=37u
xrcal_hi cal_hi_source cal_hi 0 rppd w=1u l=37u

* photodiode, released before the shutter's transfer
vpd pd pdbench 0
xdiode pdbench photodiode release={shutter - 50n}

xcolumn pd sn col ramp cal_lo cal_hi comp_lv rst_lv tx_lv sel_lv az_lv sel_col_lv sel_lo_lv sel_hi_lv
+ ramp_rst_lv ramp_start_lv ph1_lv ph2_lv trim5_lv trim4_lv trim3_lv trim2_lv trim1_lv trim0_lv
+ vdda 0 vddd 0 column

xlogic clk rst_n div_rst_n read step shutter trim_wr trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ comp_lv rst_lv tx_lv sel_lv az_lv sel_col_lv sel_lo_lv sel_hi_lv ramp_rst_lv ramp_start_lv ph1_lv ph2_lv
+ trim5_lv trim4_lv trim3_lv trim2_lv trim1_lv trim0_lv
+ code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ code_valid cal_done cal_fail vddd 0 column_logic_pins

* The charge that TX spills at its edges is a few hundred electrons, far
* below the default chgtol of 1e-14 C, which moved the codes by several
* counts. With chgtol 1e-18, reltol 2e-3 puts every code of the column deck
* within one count of a run at reltol 1e-4 at the four corners (make
* convergence). XSPICE would otherwise cut trtol to 1 and triple the time
* points.
.option reltol=2e-3 chgtol=1e-18 xtrtol=7
