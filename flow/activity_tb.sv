`timescale 1ns/1ps

module activity_tb;

  localparam int SHUTTER_CLOCKS = 176;
  localparam int IDLE_CLOCKS    = 26;
  localparam int READ_CLOCKS    = 1568;
  localparam int RESET_TRIP     = 64;
  localparam int SIGNAL_TRIP    = 180;
  localparam int EXPECTED_CODE  = SIGNAL_TRIP - RESET_TRIP;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        DIV_RST_N = 1'b0;
  logic        READ = 1'b0;
  logic        STEP = 1'b0;
  logic        SHUTTER = 1'b0;
  logic        TRIM_WR = 1'b1;
  logic [5:0]  TRIM_IN = 6'd32;
  logic        COMP_LV = 1'b0;
  logic        RST, TX, SEL, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START, PH1, PH2;
  logic [5:0]  TRIM;
  logic [10:0] CODE;
  logic        CODE_VALID, CAL_DONE, CAL_FAIL;

  sequencer dut (.*);

  always #5 CLK = ~CLK;

  // comparator tripping at a set clock of each conversion
  int ramp_clocks = 0;
  int conversions = 0;
  logic previous_ramp_rst = 1'b1;

  always @(negedge CLK) begin
    if (RAMP_RST !== 1'b0) ramp_clocks = 0;
    else                   ramp_clocks++;
    if (previous_ramp_rst === 1'b1 && RAMP_RST === 1'b0) conversions++;
    previous_ramp_rst = RAMP_RST;
    COMP_LV <= RAMP_RST === 1'b0 && ramp_clocks >= (conversions % 2 ? RESET_TRIP : SIGNAL_TRIP);
  end

  initial begin
    string path;
    if (!$value$plusargs("vcd=%s", path)) $fatal(1, "no +vcd=FILE");

    // trim load at the reset release skips the search
    repeat (4) @(negedge CLK);
    DIV_RST_N = 1'b1;
    repeat (10) @(negedge CLK);
    RST_N = 1'b1;
    repeat (4) @(negedge CLK);
    TRIM_WR = 1'b0;
    if (CAL_DONE !== 1'b1 || TRIM !== 6'd32) $fatal(1, "no trim load at the reset release");
    repeat (10) @(negedge CLK);

    // one row, from the shutter request to the next read request
    $dumpfile(path);
    $dumpvars(0, dut);
    SHUTTER = 1'b1;
    repeat (SHUTTER_CLOCKS + IDLE_CLOCKS) @(negedge CLK);
    SHUTTER = 1'b0;
    READ = 1'b1;
    @(negedge CLK);
    READ = 1'b0;
    repeat (READ_CLOCKS - 1) @(negedge CLK);
    $dumpflush;

    if (CODE_VALID !== 1'b1 || CODE !== 11'(EXPECTED_CODE))
      $fatal(1, "row read CODE %0d valid %b, expected %0d", CODE, CODE_VALID, EXPECTED_CODE);
    $display("row of %0d clocks, CODE %0d", SHUTTER_CLOCKS + IDLE_CLOCKS + READ_CLOCKS, CODE);
    $finish;
  end

endmodule
