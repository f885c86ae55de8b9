`timescale 1ns/1ps

module sequencer_tb;

  localparam real CLOCK_NS  = 10.0;
  localparam int  NO_TRIP   = 100000;
  localparam int  READ_CLOCKS = 1568;
  localparam int  SEARCH_TIMEOUT_CLOCKS = 2000;

  // comparator modes of the bench
  localparam int TRIP_COUNTS = 0;
  localparam int SLOPE       = 1;
  localparam int STUCK_LOW   = 2;
  localparam int STUCK_HIGH  = 3;
  localparam int AT_ONCE     = 4;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        DIV_RST_N = 1'b1;
  logic        READ = 1'b0;
  logic        STEP = 1'b0;
  logic        TRIM_WR = 1'b0;
  logic [5:0]  TRIM_IN = '0;
  logic        COMP_LV = 1'b0;
  logic        RST, TX, SEL, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START, PH1, PH2;
  logic [5:0]  TRIM;
  logic [10:0] CODE;
  logic        CODE_VALID, CAL_DONE, CAL_FAIL;

  sequencer dut (.*);

  always #(CLOCK_NS / 2) CLK = ~CLK;

  int failures = 0;
  int unknown_outputs = 0;
  real search_end_us = 0.0;

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      if (failures <= 20) $display("FAIL at %.1f ns: %s", $realtime, message);
    end
  endtask

  // comparator model
  int  comparator_mode = TRIP_COUNTS;
  int  comparator_lag = 0;
  real untrimmed_slope = 1.0;
  int  reset_trip = NO_TRIP;
  int  signal_trip = NO_TRIP;
  int  ramp_clocks = 0;
  int  conversion = 0;
  real ramp_uv = 0.0;
  logic [15:0] comparator_pipe = '0;
  logic previous_ramp_rst = 1'b1;

  function automatic real slope_uv(input int code, input real untrimmed);
    return 250.0 * untrimmed * (0.69 + 0.61 * code / 63.0) / (0.69 + 0.61 * 32.0 / 63.0);
  endfunction

  always @(negedge CLK) begin
    logic decision;

    if (RAMP_RST !== 1'b0) begin
      ramp_clocks = 0;
      ramp_uv = RAMP_START === 1'b1 ? -6000.0 : 0.0;
    end else begin
      ramp_clocks++;
      ramp_uv += slope_uv(TRIM, untrimmed_slope);
    end
    if (AZ === 1'b1) conversion = 0;
    if (previous_ramp_rst === 1'b1 && RAMP_RST === 1'b0) conversion++;
    previous_ramp_rst = RAMP_RST;

    case (comparator_mode)
      TRIP_COUNTS: decision = RAMP_RST === 1'b0 &&
                              ramp_clocks >= (conversion == 1 ? reset_trip : signal_trip);
      SLOPE:       decision = ramp_uv > (SEL_HI === 1'b1 ? 32000.0 : 0.0);
      STUCK_LOW:   decision = 1'b0;
      STUCK_HIGH:  decision = 1'b1;
      default:     decision = RAMP_RST === 1'b0;
    endcase
    comparator_pipe = {comparator_pipe[14:0], decision};
    COMP_LV <= comparator_pipe[comparator_lag];
  end

  // unknown outputs
  logic [41:0] outputs;
  assign outputs = {RST, TX, SEL, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START,
                    PH1, PH2, TRIM, CODE, CODE_VALID, CAL_DONE, CAL_FAIL};

  task automatic count_unknown_outputs();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
  endtask

  // two-phase clock
  bit phase_check = 1'b0;
  int phase_position = 0;
  logic previous_ph1 = 1'b0;

  always @(negedge CLK) begin
    if (phase_check) begin
      if (PH1 === 1'b1 && previous_ph1 === 1'b0) begin
        check(phase_position == 7, "PH1 period");
        phase_position = 0;
      end else begin
        phase_position++;
      end
      check(PH1 === (phase_position <= 2), "PH1 out of its slot");
      check(PH2 === (phase_position >= 4 && phase_position <= 6), "PH2 out of its slot");
    end
    previous_ph1 = PH1;
  end

  // no pixel access before the calibration ends
  always @(negedge CLK)
    if (RST_N === 1'b1 && CAL_DONE === 1'b0)
      check({SEL, RST, TX, SEL_COL} === 4'b0000, "pixel control before CAL_DONE");

  // calibration sequence counts
  int autozero_clocks = 0;
  int trial_reset_clocks[$];
  int trials = 0;
  logic previous_trial_reset = 1'b0;

  always @(negedge CLK) begin
    if (RST_N === 1'b1 && CAL_DONE === 1'b0) begin
      if (AZ === 1'b1) begin
        autozero_clocks++;
        check({SEL_LO, SEL_HI, RAMP_RST, RAMP_START} === 4'b1010, "controls during auto-zero");
      end
      check(!(SEL_LO === 1'b1 && SEL_HI === 1'b1), "CAL_LO and CAL_HI selected together");
      if (RAMP_RST === 1'b1 && RAMP_START === 1'b1) begin
        if (!previous_trial_reset) trial_reset_clocks.push_back(1);
        else trial_reset_clocks[trial_reset_clocks.size() - 1] += 1;
        check(SEL_LO === 1'b1 && AZ === 1'b0, "controls during trial reset");
      end
      if (RAMP_RST === 1'b0 && previous_trial_reset) trials++;
      previous_trial_reset = RAMP_RST === 1'b1 && RAMP_START === 1'b1;
    end
  end

  // expected controls of a read
  function automatic logic [9:0] read_controls(input int clock, input bit step);
    int ends[8] = '{50, 350, 358, 486, 544, 844, 1548, 1568};
    bit pixel = !step;
    if (clock < ends[0]) return {1'b1, pixel, 1'b0, 1'b1, pixel, step,  1'b0, 1'b1, 1'b0, 1'b0};
    if (clock < ends[1]) return {1'b1, 1'b0,  1'b0, 1'b1, pixel, step,  1'b0, 1'b1, 1'b0, 1'b0};
    if (clock < ends[2]) return {1'b1, 1'b0,  1'b0, 1'b0, pixel, step,  1'b0, 1'b1, 1'b1, 1'b0};
    if (clock < ends[3]) return {1'b1, 1'b0,  1'b0, 1'b0, pixel, step,  1'b0, 1'b0, 1'b1, 1'b0};
    if (clock < ends[4]) return {1'b1, 1'b0,  pixel, 1'b0, pixel, 1'b0, step, 1'b1, 1'b1, 1'b0};
    if (clock < ends[5]) return {1'b1, 1'b0,  1'b0, 1'b0, pixel, 1'b0,  step, 1'b1, 1'b1, 1'b0};
    if (clock < ends[6]) return {1'b1, 1'b0,  1'b0, 1'b0, pixel, 1'b0,  step, 1'b0, 1'b1, 1'b0};
    return {1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1};
  endfunction

  function automatic int conversion_count(input int trip, input int window);
    // the synchroniser lets one more clock be counted after the trip
    return trip + 1 < window ? trip + 1 : window;
  endfunction

  task automatic reset_column(input bit trim_write, input logic [5:0] trim_code);
    @(negedge CLK);
    RST_N = 1'b0;
    TRIM_WR = trim_write;
    TRIM_IN = trim_code;
    repeat (3) @(negedge CLK);
    count_unknown_outputs();
    autozero_clocks = 0;
    trials = 0;
    trial_reset_clocks.delete();
    #(CLOCK_NS / 4) RST_N = 1'b1;
  endtask

  task automatic run_read(input bit step, input int expected_code, input string name);
    logic [9:0] seen;
    @(negedge CLK);
    READ = 1'b1;
    STEP = step;
    @(posedge CLK);
    #1 READ = 1'b0;
    STEP = 1'b0;
    for (int clock = 0; clock < READ_CLOCKS + 10; clock++) begin
      @(negedge CLK);
      seen = {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START, CODE_VALID};
      if (clock < READ_CLOCKS)
        check(seen === read_controls(clock, step),
              $sformatf("%s: controls %b at clock %0d, expected %b", name, seen, clock,
                        read_controls(clock, step)));
      else
        check(seen === 10'b0000000101, $sformatf("%s: idle controls %b", name, seen));
    end
    check(CODE_VALID === 1'b1, {name, ": CODE_VALID"});
    check($signed(CODE) === 11'(expected_code),
          $sformatf("%s: CODE %0d, expected %0d", name, $signed(CODE), expected_code));
  endtask

  task automatic trip_count_read(input bit step, input int reset_at, input int signal_at);
    comparator_mode = TRIP_COUNTS;
    comparator_lag = 0;
    reset_trip = reset_at;
    signal_trip = signal_at;
    run_read(step, conversion_count(signal_at, 704) - conversion_count(reset_at, 128),
             $sformatf("read %0d/%0d step %0d", reset_at, signal_at, step));
  endtask

  // the bench's own account of the search
  function automatic int step_count(input int code, input real untrimmed);
    real slope = slope_uv(code, untrimmed);
    int low_clock = int'($floor(6000.0 / slope)) + 1;
    int high_clock = int'($floor(38000.0 / slope)) + 1;
    return high_clock - low_clock;
  endfunction

  function automatic int expected_trim(input real untrimmed);
    int best = 0;
    for (int code = 0; code < 64; code++)
      if (step_count(code, untrimmed) >= 127) best = code;
    return best;
  endfunction

  task automatic wait_search(output real end_us);
    realtime release_time = $realtime;
    int clocks = 0;
    while (CAL_DONE !== 1'b1 && clocks < SEARCH_TIMEOUT_CLOCKS) begin
      @(negedge CLK);
      clocks++;
    end
    end_us = ($realtime - release_time) / 1000.0;
  endtask

  task automatic search(input real untrimmed, input int lag);
    real end_us;
    int expected = expected_trim(untrimmed);
    comparator_mode = SLOPE;
    comparator_lag = lag;
    untrimmed_slope = untrimmed;
    reset_column(1'b0, 6'd0);

    // READ is ignored while the search runs
    repeat (100) @(negedge CLK);
    READ = 1'b1;
    @(negedge CLK);
    READ = 1'b0;

    wait_search(end_us);
    if (end_us > search_end_us) search_end_us = end_us;
    check(CAL_DONE === 1'b1, $sformatf("search %.2f: no CAL_DONE", untrimmed));
    check(CAL_FAIL === 1'b0, $sformatf("search %.2f: CAL_FAIL", untrimmed));
    check(TRIM === 6'(expected), $sformatf("search %.2f: TRIM %0d, expected %0d", untrimmed, TRIM, expected));
    check(autozero_clocks == 30, $sformatf("search %.2f: auto-zero %0d clocks", untrimmed, autozero_clocks));
    check(trials == 6, $sformatf("search %.2f: %0d trials", untrimmed, trials));
    foreach (trial_reset_clocks[i])
      check(trial_reset_clocks[i] == 16, $sformatf("search %.2f: trial reset %0d clocks", untrimmed, trial_reset_clocks[i]));
    $display("search untrimmed %.2f lag %0d: TRIM %0d (expected %0d), step count %0d, end %.2f us",
             untrimmed, lag, TRIM, expected, step_count(TRIM, untrimmed), end_us);

    // a step read at the searched code
    repeat (5) @(negedge CLK);
    run_read(1'b1, step_count(TRIM, untrimmed), $sformatf("step read %.2f", untrimmed));
  endtask

  task automatic failing_search(input int mode, input string name);
    real end_us;
    comparator_mode = mode;
    comparator_lag = 4;
    reset_column(1'b0, 6'd0);
    wait_search(end_us);
    check(CAL_DONE === 1'b1, {name, ": no CAL_DONE"});
    check(CAL_FAIL === 1'b1, {name, ": no CAL_FAIL"});
    check(trials == 1, $sformatf("%s: %0d trials", name, trials));
    $display("%s: CAL_FAIL %b after %.2f us", name, CAL_FAIL, end_us);
  endtask

  initial begin
    // reset with both resets low
    RST_N = 1'b0;
    DIV_RST_N = 1'b0;
    TRIM_WR = 1'b1;
    TRIM_IN = 6'd32;
    repeat (4) @(negedge CLK);
    count_unknown_outputs();

    // divider runs from its own reset
    DIV_RST_N = 1'b1;
    repeat (10) @(negedge CLK);
    while (PH1 !== 1'b1) @(negedge CLK);
    phase_position = 0;
    phase_check = 1'b1;

    // trim load skips the search
    #(CLOCK_NS / 4) RST_N = 1'b1;
    repeat (4) @(negedge CLK);
    count_unknown_outputs();
    check(CAL_DONE === 1'b1 && CAL_FAIL === 1'b0 && TRIM === 6'd32, "TRIM_WR at reset release");
    check(autozero_clocks == 0 && trials == 0, "search ran after TRIM_WR");
    TRIM_WR = 1'b0;
    @(negedge CLK);
    TRIM_WR = 1'b1;
    TRIM_IN = 6'd45;
    @(negedge CLK);
    TRIM_WR = 1'b0;
    @(negedge CLK);
    check(TRIM === 6'd45, "TRIM_WR while idle");

    // reads at known trip counts
    trip_count_read(1'b0, 24, 300);
    trip_count_read(1'b0, 40, 24);
    trip_count_read(1'b0, NO_TRIP, 500);
    trip_count_read(1'b0, 24, NO_TRIP);
    trip_count_read(1'b0, NO_TRIP, NO_TRIP);
    trip_count_read(1'b0, 126, 703);
    trip_count_read(1'b1, 24, 152);

    // searches
    search(1.00, 4);
    search(0.85, 4);
    search(1.15, 4);
    search(0.93, 6);
    search(0.75, 4);

    // searches that must fail
    failing_search(STUCK_LOW, "stuck low");
    failing_search(STUCK_HIGH, "stuck high");
    failing_search(AT_ONCE, "trip at once");

    $display("failures = %0d", failures);
    $display("search_end_us = %.3f", search_end_us);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "logic bench failed");
    $finish;
  end

endmodule
