`timescale 1ns/1ps

module sequencer_tb;

  localparam real CLOCK_NS  = 10.0;
  localparam int  NO_TRIP   = 100000;
  localparam int  READ_CLOCKS = 1568;
  localparam int  SHUTTER_TRANSFER_CLOCKS = 58;
  localparam int  SHUTTER_RESET_END = 78;
  localparam int  SHUTTER_HOLD_END = 108;
  localparam int  SHUTTER_TRANSFER_END = 166;
  localparam int  SHUTTER_CLOCKS = 176;
  localparam int  AUTOZERO_CLOCKS = 30;
  localparam int  TRIAL_RESET_CLOCKS = 8;
  localparam int  FIRST_TRIP_LIMIT = 56;
  localparam int  STEP_COUNT_LIMIT = 128;
  localparam int  STEP_COUNT_TARGET = 127;
  localparam int  SYNCHRONISER_CLOCKS = 2;
  localparam int  SEARCH_TIMEOUT_CLOCKS = 2000;

  // comparator modes of the bench
  localparam int TRIP_COUNTS = 0;
  localparam int SLOPE       = 1;
  localparam int STUCK_LOW   = 2;
  localparam int STUCK_HIGH  = 3;
  localparam int AT_ONCE     = 4;
  localparam int LATEST      = 5;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        DIV_RST_N = 1'b1;
  logic        READ = 1'b0;
  logic        STEP = 1'b0;
  logic        SHUTTER = 1'b0;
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
  real start_uv = 6000.0;
  int  latest_trip = NO_TRIP;
  int  second_trip = NO_TRIP;
  int  last_second_trip = NO_TRIP;
  int  reset_trip = NO_TRIP;
  int  signal_trip = NO_TRIP;
  int  ramp_clocks = 0;
  int  high_clocks = 0;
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
      high_clocks = 0;
      ramp_uv = RAMP_START === 1'b1 ? -start_uv : 0.0;
    end else begin
      ramp_clocks++;
      if (SEL_HI === 1'b1) high_clocks++;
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
      // first trip on CAL_LO at a set clock of the ramp, second trip on
      // CAL_HI at a set clock of the high phase and its own in the sixth trial
      LATEST:      decision = RAMP_RST === 1'b0 &&
                              (SEL_LO === 1'b1 ? ramp_clocks >= latest_trip :
                               SEL_HI === 1'b1 &&
                               high_clocks >= (conversion < 6 ? second_trip : last_second_trip));
      default:     decision = RAMP_RST === 1'b0;
    endcase
    comparator_pipe = {comparator_pipe[14:0], decision};
    COMP_LV <= comparator_pipe[comparator_lag];
  end

  // unknown outputs on every clock from the first reset
  logic [41:0] outputs;
  bit reset_applied = 1'b0;
  assign outputs = {RST, TX, SEL, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START,
                    PH1, PH2, TRIM, CODE, CODE_VALID, CAL_DONE, CAL_FAIL};

  always @(negedge CLK) begin
    if (RST_N === 1'b0) reset_applied = 1'b1;
    if (reset_applied)
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
  end

  // two-phase clock
  bit phase_check = 1'b0;
  int phase_position = 0;
  logic previous_ph1 = 1'b0;

  always @(negedge CLK) begin
    if (phase_check) begin
      if (PH1 === 1'b1 && previous_ph1 === 1'b0) begin
        check(phase_position == 31, "PH1 period");
        phase_position = 0;
      end else begin
        phase_position++;
      end
      check(PH1 === (phase_position <= 14), "PH1 out of its slot");
      check(PH2 === (phase_position >= 16 && phase_position <= 30), "PH2 out of its slot");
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
  int trial_low_clocks[8];
  int trial_high_clocks[8];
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
      if (RAMP_RST === 1'b0 && trials > 0 && trials <= 8) begin
        if (SEL_LO === 1'b1) trial_low_clocks[trials - 1]++;
        if (SEL_HI === 1'b1) trial_high_clocks[trials - 1]++;
      end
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

  // expected controls of a shutter
  function automatic logic [9:0] shutter_controls(input int clock, input logic code_valid);
    if (clock < SHUTTER_TRANSFER_CLOCKS) return {1'b1, 1'b1, 1'b1, 6'b000010, code_valid};
    if (clock < SHUTTER_RESET_END)       return {1'b1, 1'b1, 1'b0, 6'b000010, code_valid};
    if (clock < SHUTTER_HOLD_END)        return {1'b1, 1'b0, 1'b0, 6'b000010, code_valid};
    if (clock < SHUTTER_TRANSFER_END)    return {1'b1, 1'b0, 1'b1, 6'b000010, code_valid};
    if (clock < SHUTTER_CLOCKS)          return {1'b1, 1'b0, 1'b0, 6'b000010, code_valid};
    return {1'b0, 1'b0, 1'b0, 6'b000010, code_valid};
  endfunction

  function automatic int conversion_count(input int trip, input int window);
    // the synchroniser lets one more clock be counted after the trip
    return trip + 1 < window ? trip + 1 : window;
  endfunction

  realtime release_time = 0.0;

  task automatic reset_column(input bit trim_write, input logic [5:0] trim_code);
    @(negedge CLK);
    RST_N = 1'b0;
    TRIM_WR = trim_write;
    TRIM_IN = trim_code;
    repeat (3) @(negedge CLK);
    autozero_clocks = 0;
    trials = 0;
    trial_reset_clocks.delete();
    foreach (trial_low_clocks[i]) begin
      trial_low_clocks[i] = 0;
      trial_high_clocks[i] = 0;
    end
    #(CLOCK_NS / 4) RST_N = 1'b1;
    release_time = $realtime;
  endtask

  task automatic check_idle(input int clocks, input string name);
    logic [8:0] seen;
    repeat (clocks) begin
      @(negedge CLK);
      seen = {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START};
      check(seen === 9'b000000010, $sformatf("%s: idle controls %b", name, seen));
    end
  endtask

  // A shutter request at clock -1 comes with READ, and at any later clock
  // lasts one clock within the read.
  task automatic run_read(input bit step, input int expected_code, input string name,
                          input int shutter_at = NO_TRIP);
    logic [9:0] seen;
    @(negedge CLK);
    READ = 1'b1;
    STEP = step;
    SHUTTER = shutter_at == -1;
    @(posedge CLK);
    #1 READ = 1'b0;
    STEP = 1'b0;
    SHUTTER = 1'b0;
    for (int clock = 0; clock < READ_CLOCKS + 10; clock++) begin
      @(negedge CLK);
      SHUTTER = clock == shutter_at;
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

  task automatic trip_count_read(input bit step, input int reset_at, input int signal_at,
                                 input int shutter_at = NO_TRIP);
    comparator_mode = TRIP_COUNTS;
    comparator_lag = 0;
    reset_trip = reset_at;
    signal_trip = signal_at;
    run_read(step, conversion_count(signal_at, 704) - conversion_count(reset_at, 128),
             $sformatf("read %0d/%0d step %0d shutter %0d", reset_at, signal_at, step, shutter_at),
             shutter_at);
  endtask

  // SHUTTER held for a number of clocks and raised again for one clock at
  // again_at, READ for one clock at read_at
  task automatic run_shutter(input int hold_clocks, input int again_at, input int read_at,
                             input string name);
    logic [9:0] seen;
    logic [10:0] code_before = CODE;
    logic code_valid_before = CODE_VALID;
    int span = (hold_clocks > SHUTTER_CLOCKS ? hold_clocks : SHUTTER_CLOCKS) + 10;
    int tx_clocks = 0, rst_clocks = 0, sel_clocks = 0;
    int tx_last = -1, rst_last = -1;
    @(negedge CLK);
    SHUTTER = 1'b1;
    for (int clock = 0; clock < span; clock++) begin
      @(negedge CLK);
      SHUTTER = clock + 1 < hold_clocks || clock == again_at;
      READ = clock == read_at;
      seen = {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START, CODE_VALID};
      check(seen === shutter_controls(clock, code_valid_before),
            $sformatf("%s: controls %b at clock %0d, expected %b", name, seen, clock,
                      shutter_controls(clock, code_valid_before)));
      check(CODE === code_before, $sformatf("%s: CODE changed at clock %0d", name, clock));
      if (TX === 1'b1) begin
        tx_clocks++;
        tx_last = clock;
      end
      if (RST === 1'b1) begin
        rst_clocks++;
        rst_last = clock;
      end
      if (SEL === 1'b1) sel_clocks++;
    end
    READ = 1'b0;

    // phase table
    check(tx_clocks == 2 * SHUTTER_TRANSFER_CLOCKS, $sformatf("%s: TX high %0d clocks", name, tx_clocks));
    check(rst_clocks == SHUTTER_RESET_END, $sformatf("%s: RST high %0d clocks", name, rst_clocks));
    check(sel_clocks == SHUTTER_CLOCKS, $sformatf("%s: SEL high %0d clocks", name, sel_clocks));
    check(tx_last > rst_last, $sformatf("%s: TX falls at clock %0d, RST at %0d", name, tx_last + 1, rst_last + 1));
    $display("%s: TX %0d clocks, RST %0d clocks, SEL %0d clocks, TX falls %0d clocks after RST",
             name, tx_clocks, rst_clocks, sel_clocks, tx_last - rst_last);
  endtask

  // the bench's own account of the search
  function automatic int step_count(input int code, input real untrimmed);
    real slope = slope_uv(code, untrimmed);
    int low_clock = int'($floor(start_uv / slope)) + 1;
    int high_clock = int'($floor((start_uv + 32000.0) / slope)) + 1;
    return high_clock - low_clock;
  endfunction

  function automatic int expected_trim(input real untrimmed);
    int best = 0;
    for (int code = 0; code < 64; code++)
      if (step_count(code, untrimmed) >= STEP_COUNT_TARGET) best = code;
    return best;
  endfunction

  // A search that ends at 63 kept its bit in the last trial, and one that
  // ends at 0 cleared it, so either still points beyond the trim.
  function automatic bit search_fails(input int code);
    return code == 0 || code == 63;
  endfunction

  task automatic wait_search(output real end_us);
    int clocks = 0;
    while (CAL_DONE !== 1'b1 && clocks < SEARCH_TIMEOUT_CLOCKS) begin
      @(negedge CLK);
      clocks++;
    end
    end_us = ($realtime - release_time) / 1000.0;
  endtask

  task automatic check_search(input logic [5:0] expected, input logic expected_fail,
                              input string name);
    check(CAL_DONE === 1'b1, {name, ": no CAL_DONE"});
    check(CAL_FAIL === expected_fail,
          $sformatf("%s: CAL_FAIL %b, expected %b", name, CAL_FAIL, expected_fail));
    check(TRIM === expected, $sformatf("%s: TRIM %0d, expected %0d", name, TRIM, expected));
    check(autozero_clocks == AUTOZERO_CLOCKS, $sformatf("%s: auto-zero %0d clocks", name, autozero_clocks));
    check(trials == 6, $sformatf("%s: %0d trials", name, trials));
    foreach (trial_reset_clocks[i])
      check(trial_reset_clocks[i] == TRIAL_RESET_CLOCKS,
            $sformatf("%s: trial reset %0d clocks", name, trial_reset_clocks[i]));
  endtask

  task automatic search(input real untrimmed, input int lag, input real start_mv);
    real end_us;
    int expected;
    string name = $sformatf("search %.2f start %.0f mV", untrimmed, start_mv);
    comparator_mode = SLOPE;
    comparator_lag = lag;
    untrimmed_slope = untrimmed;
    start_uv = 1000.0 * start_mv;
    expected = expected_trim(untrimmed);
    reset_column(1'b0, 6'd0);

    // READ and SHUTTER are ignored while the search runs, and SHUTTER held
    // high across CAL_DONE is not a request
    repeat (100) @(negedge CLK);
    READ = 1'b1;
    SHUTTER = 1'b1;
    @(negedge CLK);
    READ = 1'b0;
    SHUTTER = 1'b0;
    repeat (100) @(negedge CLK);
    SHUTTER = 1'b1;

    wait_search(end_us);
    if (end_us > search_end_us) search_end_us = end_us;
    check_search(6'(expected), search_fails(expected), name);
    $display("%s lag %0d: TRIM %0d (expected %0d), step count %0d, CAL_FAIL %b, end %.3f us",
             name, lag, TRIM, expected, step_count(TRIM, untrimmed), CAL_FAIL, end_us);
    check_idle(5, {name, ", SHUTTER held"});
    SHUTTER = 1'b0;

    // a step read at the searched code
    repeat (5) @(negedge CLK);
    run_read(1'b1, step_count(TRIM, untrimmed), {name, ", step read"});
  endtask

  // a search with every first trip in the last clock that the sequencer allows
  task automatic latest_search(input int second, input int last_second, output real end_us);
    comparator_mode = LATEST;
    comparator_lag = 0;
    latest_trip = FIRST_TRIP_LIMIT - SYNCHRONISER_CLOCKS;
    second_trip = second;
    last_second_trip = last_second;
    reset_column(1'b0, 6'd0);
    wait_search(end_us);
    if (end_us > search_end_us) search_end_us = end_us;
  endtask

  task automatic check_trial_clocks(input int last_high_clocks, input string name);
    for (int i = 0; i < 6; i++) begin
      check(trial_low_clocks[i] == FIRST_TRIP_LIMIT,
            $sformatf("%s: trial %0d first trip after %0d clocks", name, i, trial_low_clocks[i]));
      check(trial_high_clocks[i] == (i < 5 ? STEP_COUNT_LIMIT : last_high_clocks),
            $sformatf("%s: trial %0d high phase %0d clocks", name, i, trial_high_clocks[i]));
    end
  endtask

  // No trial sees a second trip, so every high phase runs to count 128 and
  // the search fails at 63.
  task automatic longest_search();
    real end_us;
    string name = "longest search";
    latest_search(NO_TRIP, NO_TRIP, end_us);
    check_search(6'd63, 1'b1, name);
    check_trial_clocks(STEP_COUNT_LIMIT, name);
    $display("%s: first trips after %0d clocks, high phases %0d clocks, CAL_FAIL %b, end %.3f us",
             name, trial_low_clocks[0], trial_high_clocks[0], CAL_FAIL, end_us);

    // one clock later is a failed trial
    latest_trip = FIRST_TRIP_LIMIT - SYNCHRONISER_CLOCKS + 1;
    reset_column(1'b0, 6'd0);
    wait_search(end_us);
    check(CAL_DONE === 1'b1 && CAL_FAIL === 1'b1, {name, ", one clock later: no CAL_FAIL"});
    check(trials == 1, $sformatf("%s, one clock later: %0d trials", name, trials));
    $display("first trip one clock later: CAL_FAIL %b after %.3f us", CAL_FAIL, end_us);
  endtask

  // The first five trials see their second trip in the last clock of the high
  // phase and keep their bits. The sixth trips one clock before its count
  // reaches the target and clears its bit, because a search that keeps every
  // bit fails at 63.
  task automatic longest_passing_search();
    real end_us;
    string name = "longest search without CAL_FAIL";
    latest_search(STEP_COUNT_LIMIT - SYNCHRONISER_CLOCKS,
                  STEP_COUNT_TARGET - SYNCHRONISER_CLOCKS - 1, end_us);
    check_search(6'd62, 1'b0, name);
    check_trial_clocks(STEP_COUNT_TARGET - 1, name);
    $display("%s: first trips after %0d clocks, high phases %0d clocks and %0d in the last trial, %s",
             name, trial_low_clocks[0], trial_high_clocks[0], trial_high_clocks[5],
             $sformatf("TRIM %0d, CAL_FAIL %b, end %.3f us", TRIM, CAL_FAIL, end_us));

    // one clock later the last trial reaches the target and keeps its bit
    name = {name, ", last trip one clock later"};
    latest_search(STEP_COUNT_LIMIT - SYNCHRONISER_CLOCKS,
                  STEP_COUNT_TARGET - SYNCHRONISER_CLOCKS, end_us);
    check_search(6'd63, 1'b1, name);
    check_trial_clocks(STEP_COUNT_TARGET, name);
    $display("last trip one clock later: TRIM %0d, CAL_FAIL %b after %.3f us", TRIM, CAL_FAIL, end_us);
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

    // divider runs from its own reset
    DIV_RST_N = 1'b1;
    repeat (10) @(negedge CLK);
    while (PH1 !== 1'b0) @(negedge CLK);
    while (PH1 !== 1'b1) @(negedge CLK);
    phase_position = 0;
    phase_check = 1'b1;

    // trim load skips the search, and SHUTTER high at the release is no request
    SHUTTER = 1'b1;
    #(CLOCK_NS / 4) RST_N = 1'b1;
    repeat (4) @(negedge CLK);
    check(CAL_DONE === 1'b1 && CAL_FAIL === 1'b0 && TRIM === 6'd32, "TRIM_WR at reset release");
    check(autozero_clocks == 0 && trials == 0, "search ran after TRIM_WR");
    check_idle(10, "SHUTTER high at reset release");
    SHUTTER = 1'b0;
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

    // shutters
    run_shutter(1, NO_TRIP, NO_TRIP, "shutter");
    run_shutter(1, NO_TRIP, NO_TRIP, "second shutter");
    run_shutter(200, NO_TRIP, NO_TRIP, "SHUTTER held for 200 clocks");
    run_shutter(1, 40, NO_TRIP, "SHUTTER again during a shutter");
    run_shutter(1, SHUTTER_CLOCKS - 1, NO_TRIP, "SHUTTER again in the last clock of a shutter");
    run_shutter(1, NO_TRIP, 30, "READ during a shutter");
    trip_count_read(1'b0, 30, 250);

    // shutter requests that a read drops
    trip_count_read(1'b0, 24, 300, -1);
    trip_count_read(1'b0, 24, 300, 400);
    trip_count_read(1'b0, 24, 300, READ_CLOCKS - 1);
    run_shutter(1, NO_TRIP, NO_TRIP, "shutter after the reads");

    // searches
    search(1.00, 4, 6.0);
    search(0.85, 4, 6.0);
    search(1.15, 4, 6.0);
    search(0.93, 6, 6.0);
    search(0.75, 4, 6.0);
    search(0.85, 5, 9.0);
    search(1.15, 5, 7.0);
    search(0.50, 4, 6.0);
    search(2.00, 4, 6.0);
    longest_search();
    longest_passing_search();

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
