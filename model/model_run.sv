`timescale 1ns/100ps

module model_run;

  localparam real CLOCK_NS = 10.0;
  localparam int  SEARCH_TIMEOUT_CLOCKS = 3000;
  localparam int  READ_TIMEOUT_CLOCKS = 2000;
  localparam int  TRIALS = 6;
  localparam int  READ_END_CLOCKS = 21;
  localparam int  SHUTTER_CLOCKS = 176;

  // INL sweep on the column voltage, above a dark level of 128 counts
  localparam real SIGNAL_SPAN_MV = 128.0;
  int             signal_steps = 1024;
  localparam real DARK_OFFSET_COUNTS = 128.0;

  // 200 e- collected in 1 us of the exposure
  localparam real PACKET_E = 200.0;
  localparam real EXPOSURE_US = 1.0;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        DIV_RST_N = 1'b0;
  logic        READ = 1'b0;
  logic        STEP = 1'b0;
  logic        SHUTTER = 1'b0;
  logic        TRIM_WR = 1'b0;
  logic [5:0]  TRIM_IN = '0;
  real         PHOTOCURRENT_E_PER_US = 0.0;
  real         COLUMN_SIGNAL_MV = 0.0;
  real         VDDA = 0.0;
  logic        NOISE = 1'b0;
  logic [5:0]  TRIM;
  logic [10:0] CODE;
  logic        CODE_VALID, CAL_DONE, CAL_FAIL;

  column_model model (.*);

  // The clock's edges sit half a nanosecond off the model's steps, on which
  // COMP_LV moves, so that no sample depends on the order of events.
  initial #(CLOCK_NS / 2 + 0.5) forever #(CLOCK_NS / 2) CLK = ~CLK;

  // trial codes and high-phase clocks of the search
  int  trial = 0;
  int  trial_code [TRIALS];
  int  trial_counts [TRIALS];
  logic previous_high = 1'b0;

  always @(negedge CLK) begin
    if (CAL_DONE === 1'b0 && model.SEL_HI === 1'b1) begin
      if (!previous_high && trial < TRIALS) begin
        trial_code[trial] = TRIM;
        trial_counts[trial] = 0;
        trial++;
      end
      if (trial > 0) trial_counts[trial - 1]++;
    end
    previous_high = model.SEL_HI === 1'b1;
  end

  task automatic clocks(input int count);
    repeat (count) @(negedge CLK);
  endtask

  // A read ends 20 clocks after CODE_VALID rises, and READ is taken only
  // when idle, so every read waits for that end.
  task automatic read_code(input bit step, output int code);
    int waited = 0;
    @(negedge CLK);
    READ = 1'b1;
    STEP = step;
    @(negedge CLK);
    READ = 1'b0;
    STEP = 1'b0;
    clocks(2);
    if (CODE_VALID !== 1'b0) $fatal(1, "model_run: a read request was not taken");
    while (CODE_VALID !== 1'b1 && waited < READ_TIMEOUT_CLOCKS) begin
      @(negedge CLK);
      waited++;
    end
    if (CODE_VALID !== 1'b1) $fatal(1, "model_run: a read gave no CODE_VALID");
    code = $signed(CODE);
    clocks(READ_END_CLOCKS);
  endtask

  task automatic shutter();
    @(negedge CLK);
    SHUTTER = 1'b1;
    @(negedge CLK);
    SHUTTER = 1'b0;
    clocks(2);
    if (model.TX !== 1'b1) $fatal(1, "model_run: the shutter request was not taken");
    clocks(SHUTTER_CLOCKS);
  endtask

  task automatic load_trim(input int code);
    @(negedge CLK);
    TRIM_IN = 6'(code);
    TRIM_WR = 1'b1;
    @(negedge CLK);
    TRIM_WR = 1'b0;
    @(negedge CLK);
    if (TRIM !== 6'(code)) $fatal(1, "model_run: TRIM_WR did not load %0d", code);
  endtask

  initial begin
    realtime release_ns;
    int searched, code, waited;
    real lsb_mv;

    if ($value$plusargs("signal_steps=%d", signal_steps) && signal_steps < 2)
      $fatal(1, "model_run: signal_steps must be at least 2");

    // search from the release of RST_N
    clocks(4);
    VDDA = model.supply_v;
    DIV_RST_N = 1'b1;
    clocks(40);
    #(CLOCK_NS / 4) RST_N = 1'b1;
    release_ns = $realtime;
    waited = 0;
    while (CAL_DONE !== 1'b1 && waited < SEARCH_TIMEOUT_CLOCKS) begin
      @(negedge CLK);
      waited++;
    end
    if (CAL_DONE !== 1'b1) $fatal(1, "model_run: the search did not end");
    // A failed search may end before its sixth trial, and its reads still run at the code it ended on.
    if (trial != TRIALS && CAL_FAIL !== 1'b1) $fatal(1, "model_run: the search ran %0d trials", trial);
    searched = TRIM;
    $display("trim_code = %0d", searched);
    $display("cal_fail = %0d", CAL_FAIL);
    $display("search_us = %.3f", ($realtime - release_ns) / 1000.0);
    $display("trials = %0d", trial);
    for (int i = 0; i < trial; i++) begin
      $display("trial_%0d_code = %0d", i + 1, trial_code[i]);
      $display("trial_%0d_counts = %0d", i + 1, trial_counts[i]);
    end

    // step read at the searched code
    read_code(1'b1, code);
    $display("step_code = %0d", code);

    // a 200 e- packet after a shutter, and a dark read
    shutter();
    PHOTOCURRENT_E_PER_US = PACKET_E / EXPOSURE_US;
    #(EXPOSURE_US * 1000.0) PHOTOCURRENT_E_PER_US = 0.0;
    read_code(1'b0, code);
    $display("signal_code = %0d", code);
    read_code(1'b0, code);
    $display("dark_code = %0d", code);

    // transfer curve, one packet an exposure
    for (int electrons = 0; electrons <= 700; electrons += 100) begin
      shutter();
      PHOTOCURRENT_E_PER_US = electrons / EXPOSURE_US;
      #(EXPOSURE_US * 1000.0) PHOTOCURRENT_E_PER_US = 0.0;
      read_code(1'b0, code);
      $display("transfer_point %0d %0d", electrons, code);
    end

    // INL sweep on the column, in pixel reads at the searched code
    lsb_mv = model.slope_mv_per_us[searched] * CLOCK_NS * 1e-3;
    for (int k = 0; k <= signal_steps; k++) begin
      COLUMN_SIGNAL_MV = DARK_OFFSET_COUNTS * lsb_mv + SIGNAL_SPAN_MV * k / signal_steps;
      read_code(1'b0, code);
      $display("inl_point %.6f %0d", SIGNAL_SPAN_MV * k / signal_steps, code);
    end
    COLUMN_SIGNAL_MV = 0.0;

    $finish;
  end

endmodule
