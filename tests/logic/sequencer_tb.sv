`timescale 1ns/1ps

module sequencer_tb;

  localparam real CLOCK_NS  = 10.0;
  localparam real STEP_NS   = 1.0;
  localparam int  NO_TRIP   = 100000;
  localparam int  CODES     = 64;
  localparam int  READ_CLOCKS = 1568;
  localparam int  RESET_CONV_CLOCKS = 128;
  localparam int  SIGNAL_CONV_CLOCKS = 704;
  localparam int  SHUTTER_TRANSFER_CLOCKS = 58;
  localparam int  SHUTTER_RESET_END = 78;
  localparam int  SHUTTER_HOLD_END = 108;
  localparam int  SHUTTER_TRANSFER_END = 166;
  localparam int  SHUTTER_CLOCKS = 176;
  localparam int  AUTOZERO_CLOCKS = 30;
  localparam int  TRIAL_RESET_CLOCKS = 8;
  localparam int  FIRST_TRIP_EARLIEST = 8;
  localparam int  FIRST_TRIP_LIMIT = 56;
  localparam int  STEP_COUNT_LIMIT = 128;
  localparam int  STEP_COUNT_TARGET = 127;
  localparam int  TRIALS = 6;
  localparam int  SYNCHRONISER_CLOCKS = 2;
  localparam int  SEARCH_TIMEOUT_CLOCKS = 2000;

  // The model steps its preamp on whole nanoseconds, and COMP_LV follows a
  // step after the delay, which the model takes in whole steps. The clock's
  // edges sit half a nanosecond off the steps, so that COMP_LV never moves on
  // an edge, where the order of events would decide the sample. The bench
  // still fails a case in which it does.
  localparam real EDGE_OFFSET_NS = 0.5;
  localparam real STEP_AFTER_EDGE_NS = STEP_NS - EDGE_OFFSET_NS;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        DIV_RST_N = 1'b1;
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

  column_model #(.STEP_NS(STEP_NS)) model (.*);

  // sequencer controls inside the model
  logic RST, TX, SEL, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START, PH1, PH2;
  assign {RST, TX, SEL, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START, PH1, PH2} =
         {model.RST, model.TX, model.SEL, model.AZ, model.SEL_COL, model.SEL_LO, model.SEL_HI,
          model.RAMP_RST, model.RAMP_START, model.PH1, model.PH2};

  initial begin
    #(EDGE_OFFSET_NS);
    forever begin
      CLK = ~CLK;
      #(CLOCK_NS / 2);
    end
  end

  int failures = 0;
  int unknown_outputs = 0;
  real search_end_us = 0.0;

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      if (failures <= 20) $display("FAIL at %.1f ns: %s", $realtime, message);
    end
  endtask

  // parameter sets
  string case_folder;
  string case_name = "";

  task automatic load_case(input string name);
    string path = {case_folder, "/", name, ".txt"};
    model.load_parameters(path);

    VDDA = model.supply_v;
    case_name = name;
    account_prepare();
  endtask

  // The bench's own account of the model's comparator: a single pole stepped
  // every nanosecond on the ramp less the comparator's input, whose sign
  // reaches COMP_LV after the delay, sampled at each rising clock edge. Steps
  // are counted from the first one after the auto-zero, and are taken only as
  // far as a sample needs them.
  localparam int ACCOUNT_STEPS = 8000;
  real account_shape [ACCOUNT_STEPS];
  real account_preamp [ACCOUNT_STEPS];
  bit  account_high [ACCOUNT_STEPS];
  real account_decay, account_delay_ns, account_scale, account_input_mv;
  real account_origin_preamp;
  int  account_settled_steps, account_stepped;
  bit  account_before;
  bit  account_ambiguous;

  // the code-32 ramp from its start, half a nanosecond after its release and
  // at each nanosecond on, scaled by the supply as the model does
  task automatic account_prepare();
    real position, supply_scale;
    int  k;
    supply_scale = 1.0 + model.slope_per_supply * (VDDA / model.supply_v - 1.0);
    for (int m = 0; m < ACCOUNT_STEPS; m++) begin
      position = (STEP_AFTER_EDGE_NS + m * STEP_NS) / model.ramp_sample_ns;
      k = int'($floor(position));
      if (k > model.ramp_points - 2) k = model.ramp_points - 2;
      account_shape[m] = supply_scale * (model.ramp_mv[k] - model.ramp_mv[0] +
                         (model.ramp_mv[k + 1] - model.ramp_mv[k]) * (position - k));
    end
    account_decay = $exp(-STEP_NS / model.tau_ns);
    account_delay_ns = STEP_NS * $floor(model.delay_ns / STEP_NS + 0.5);
  endtask

  // a conversion at a code whose preamp is settled_steps steps old at the
  // release, with the ramp at its start before it
  function automatic void account_start(input int code, input int settled_steps,
                                        input real origin_preamp, input real input_mv);
    account_scale = model.slope_mv_per_us[code] / model.slope_mv_per_us[32];
    account_settled_steps = settled_steps;
    account_origin_preamp = origin_preamp;
    account_input_mv = input_mv;
    account_before = origin_preamp > 0.0;
    account_stepped = 0;
  endfunction

  function automatic void account_steps(input int last);
    real preamp, difference;
    if (last > ACCOUNT_STEPS) $fatal(1, "sequencer_tb: the account ran out of steps");
    preamp = account_stepped == 0 ? account_origin_preamp : account_preamp[account_stepped - 1];
    for (int n = account_stepped; n < last; n++) begin
      difference = model.ramp_mv[0] - account_input_mv;
      if (n >= account_settled_steps)
        difference += account_scale * account_shape[n - account_settled_steps];
      preamp = difference + (preamp - difference) * account_decay;
      account_preamp[n] = preamp;
      account_high[n] = preamp > 0.0;
    end
    if (last > account_stepped) account_stepped = last;
  endfunction

  // COMP_LV at a clock edge, in time from the release, follows the last step
  // that is older than the delay, which the model takes in whole steps
  function automatic bit account_sample(input real edge_ns);
    real steps = (edge_ns - account_delay_ns - STEP_AFTER_EDGE_NS) / STEP_NS + account_settled_steps;
    int  n = int'($ceil(steps)) - 1;
    real distance = steps - $floor(steps + 0.5);
    if (distance < 1e-6 && distance > -1e-6) account_ambiguous = 1'b1;
    if (n < 0) return account_before;
    if (n >= account_stepped) account_steps(n + 1);
    return account_high[n];
  endfunction

  // the first clock from the origin at which COMP_LV is high after it was seen low
  function automatic int account_trip(input real origin_ns, input int last);
    bit low = !account_sample(origin_ns - CLOCK_NS);
    bit high;
    for (int k = 0; k <= last; k++) begin
      high = account_sample(origin_ns + k * CLOCK_NS);
      if (high && low) return k;
      if (!high) low = 1'b1;
    end
    return NO_TRIP;
  endfunction

  // A trial starts from the auto-zero with its trial reset. The second trip is
  // counted from the switch to CAL_HI, two clocks after the first.
  localparam int ACCOUNT_FIRST_CLOCKS = 150;

  task automatic account_trial(input int code, output int first, output int second);
    int  switch_step;
    real switch_ns;
    account_start(code, TRIAL_RESET_CLOCKS * 10, 0.0, 0.0);
    first = account_trip(0.0, ACCOUNT_FIRST_CLOCKS);
    second = NO_TRIP;
    if (first == NO_TRIP) return;
    switch_ns = (first + 2) * CLOCK_NS;
    switch_step = int'($ceil((switch_ns - STEP_AFTER_EDGE_NS) / STEP_NS)) + account_settled_steps;
    account_steps(switch_step);
    account_stepped = switch_step;
    account_input_mv = model.step_mv;
    second = account_trip(switch_ns, STEP_COUNT_LIMIT);
  endtask

  function automatic int step_count(input int second);
    return second == NO_TRIP ? STEP_COUNT_LIMIT + 2 : second + 2;
  endfunction

  function automatic bit first_trip_valid(input int first);
    return first >= FIRST_TRIP_EARLIEST - SYNCHRONISER_CLOCKS &&
           first <= FIRST_TRIP_LIMIT - SYNCHRONISER_CLOCKS;
  endfunction

  // The search should end at the largest code that gives at least 127
  // counts, through the trial codes that lead to it, MSB first. It fails at
  // the first trial whose first trip comes too early or too late, and at
  // codes 0 and 63.
  int account_counts [CODES];
  int account_firsts [CODES];

  task automatic expected_search(output int code, output bit fail, output int trials);
    int first, second, trial_code;
    account_ambiguous = 1'b0;
    for (int c = 0; c < CODES; c++) begin
      account_trial(c, first, second);
      account_firsts[c] = first;
      account_counts[c] = step_count(second);
    end
    code = 0;
    for (int c = 0; c < CODES; c++)
      if (account_counts[c] >= STEP_COUNT_TARGET) code = c;
    fail = 1'b0;
    trials = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      trial_code = (code >> (bit_index + 1) << (bit_index + 1)) | (1 << bit_index);
      trials++;
      if (!first_trip_valid(account_firsts[trial_code])) begin
        code = trial_code;
        fail = 1'b1;
        break;
      end
    end
    if (!fail) begin
      fail = code == 0 || code == CODES - 1;
      for (int c = 0; c < CODES; c++)
        check((account_counts[c] >= STEP_COUNT_TARGET) == (c <= code),
              $sformatf("%s: step count %0d at code %0d is out of order", case_name, account_counts[c], c));
    end
    check(!account_ambiguous, {case_name, ": a trip of the account falls on a clock edge"});
  endtask

  // The signal conversion starts with the preamp settled on the ramp's start
  // less the column, and the preamp then moves by the column's level alone,
  // so one run at level 0 gives the level that trips mid-way through a clock.
  localparam int SIGNAL_SETTLED_STEPS = 300;

  task automatic account_signal_level(input int code, input int target, output real level_mv);
    int n;
    account_start(code, SIGNAL_SETTLED_STEPS, model.ramp_mv[0], 0.0);
    n = int'($floor(((target - 0.5) * CLOCK_NS - account_delay_ns - STEP_AFTER_EDGE_NS) / STEP_NS)) +
        SIGNAL_SETTLED_STEPS;
    account_steps(n + 1);
    level_mv = (account_preamp[n - 1] + account_preamp[n]) / 2.0;
  endtask

  task automatic account_signal_trip(input int code, input real level_mv, output int trip);
    account_start(code, SIGNAL_SETTLED_STEPS, model.ramp_mv[0] - level_mv, level_mv);
    trip = account_trip(0.0, SIGNAL_CONV_CLOCKS + 2);
  endtask

  // the model's pixel transfer at an empty well
  function automatic real dark_transfer_mv();
    int k = 1;
    while (k < model.transfer_points - 1 && 0.0 > model.transfer_e[k]) k++;
    return model.transfer_mv[k - 1] + (model.transfer_mv[k] - model.transfer_mv[k - 1]) *
           (0.0 - model.transfer_e[k - 1]) / (model.transfer_e[k] - model.transfer_e[k - 1]);
  endfunction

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

  // COMP_LV at each rising clock edge, as the synchroniser takes it
  logic edge_sample = 1'b0, previous_edge_sample = 1'b0;
  realtime edge_time = 0.0, comparator_move_time = -1.0;

  always @(posedge CLK) begin
    previous_edge_sample = edge_sample;
    edge_sample = model.COMP_LV;
    edge_time = $realtime;
  end

  always @(model.COMP_LV) comparator_move_time = $realtime;

  // Trip clocks, counted from each release of the ramp and from each switch
  // to CAL_HI with the ramp running. A trip is the first clock at which
  // COMP_LV is high after it was low at a clock, the one before the origin
  // included.
  int   trips[$];
  bit   trip_switches[$];
  int   trip_clock = 0;
  bit   trip_low = 1'b0, tracking = 1'b0;
  logic previous_ramp_rst = 1'b1, previous_sel_hi = 1'b0;

  always @(negedge CLK) begin
    bit released, switched;
    check(comparator_move_time != edge_time, "COMP_LV moved on a clock edge");
    released = previous_ramp_rst === 1'b1 && RAMP_RST === 1'b0;
    switched = previous_ramp_rst === 1'b0 && RAMP_RST === 1'b0 &&
               previous_sel_hi !== 1'b1 && SEL_HI === 1'b1;
    if (released || switched) begin
      trips.push_back(NO_TRIP);
      trip_switches.push_back(switched);
      tracking = 1'b1;
      trip_clock = 0;
      trip_low = previous_edge_sample === 1'b0;
    end else if (tracking && RAMP_RST === 1'b0) begin
      trip_clock++;
    end else begin
      tracking = 1'b0;
    end
    if (tracking && trips[trips.size() - 1] == NO_TRIP) begin
      if (edge_sample === 1'b1 && trip_low) trips[trips.size() - 1] = trip_clock;
      else if (edge_sample === 1'b0) trip_low = 1'b1;
    end
    previous_ramp_rst = RAMP_RST;
    previous_sel_hi = SEL_HI;
  end

  // calibration sequence counts
  int autozero_clocks = 0;
  int trial_reset_clocks[$];
  int trial_low_clocks[8];
  int trial_high_clocks[8];
  int trial_codes[8];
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
      if (RAMP_RST === 1'b0 && previous_trial_reset) begin
        trials++;
        if (trials <= 8) trial_codes[trials - 1] = TRIM;
      end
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

  // The case is loaded while RST_N is low.
  task automatic reset_column(input bit trim_write, input logic [5:0] trim_code, input string name);
    @(negedge CLK);
    RST_N = 1'b0;
    TRIM_WR = trim_write;
    TRIM_IN = trim_code;
    load_case(name);
    repeat (3) @(negedge CLK);
    autozero_clocks = 0;
    trials = 0;
    trial_reset_clocks.delete();
    trips.delete();
    trip_switches.delete();
    foreach (trial_low_clocks[i]) begin
      trial_low_clocks[i] = 0;
      trial_high_clocks[i] = 0;
      trial_codes[i] = -1;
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

  // CODE is checked against the trips of the read's two conversions. A
  // shutter request at clock -1 comes with READ, and at any later clock lasts
  // one clock within the read.
  task automatic run_read(input bit step, input string name, input int shutter_at,
                          output int reset_trip, output int signal_trip);
    logic [9:0] seen;
    int expected_code;
    trips.delete();
    trip_switches.delete();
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
    check(trips.size() == 2, $sformatf("%s: %0d ramp releases", name, trips.size()));
    reset_trip = trips.size() > 0 ? trips[0] : NO_TRIP;
    signal_trip = trips.size() > 1 ? trips[1] : NO_TRIP;
    expected_code = conversion_count(signal_trip, SIGNAL_CONV_CLOCKS) -
                    conversion_count(reset_trip, RESET_CONV_CLOCKS);
    check(CODE_VALID === 1'b1, {name, ": CODE_VALID"});
    check($signed(CODE) === 11'(expected_code),
          $sformatf("%s: CODE %0d, expected %0d", name, $signed(CODE), expected_code));
    $display("%s: trips at clocks %s and %s, CODE %0d", name, trip_text(reset_trip),
             trip_text(signal_trip), $signed(CODE));
  endtask

  function automatic string trip_text(input int trip);
    if (trip == NO_TRIP) return "none";
    return $sformatf("%0d", trip);
  endfunction

  task automatic column_read(input real signal_mv, input string name, input int shutter_at = NO_TRIP);
    int reset_trip, signal_trip;
    COLUMN_SIGNAL_MV = signal_mv;
    run_read(1'b0, $sformatf("%s, %s", case_name, name), shutter_at, reset_trip, signal_trip);
    COLUMN_SIGNAL_MV = 0.0;
  endtask

  // a pixel read whose signal conversion the account puts at a clock
  task automatic aimed_read(input int target, input int shutter_at = NO_TRIP);
    int reset_trip, signal_trip, account_trip_clock;
    real level_mv;
    string name = $sformatf("%s, signal aimed at clock %0d", case_name, target);
    account_signal_level(TRIM, target, level_mv);
    account_signal_trip(TRIM, level_mv, account_trip_clock);
    check(account_trip_clock == target,
          $sformatf("%s: the account trips at %s", name, trip_text(account_trip_clock)));
    COLUMN_SIGNAL_MV = level_mv - dark_transfer_mv();
    run_read(1'b0, name, shutter_at, reset_trip, signal_trip);
    COLUMN_SIGNAL_MV = 0.0;
    check(signal_trip == target, $sformatf("%s: signal trip at clock %s", name, trip_text(signal_trip)));
  endtask

  task automatic step_read(input string name);
    int reset_trip, signal_trip;
    run_read(1'b1, name, NO_TRIP, reset_trip, signal_trip);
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

  task automatic wait_search(output real end_us);
    int clocks = 0;
    while (CAL_DONE !== 1'b1 && clocks < SEARCH_TIMEOUT_CLOCKS) begin
      @(negedge CLK);
      clocks++;
    end
    end_us = ($realtime - release_time) / 1000.0;
    if (end_us > search_end_us) search_end_us = end_us;
  endtask

  // Each trial's phases and bit follow the trips that the model gave it: the
  // low phase ends two clocks after the first trip, the high phase two clocks
  // after the second or at count 128, and a second trip seen before count 126
  // clears the trial's bit.
  task automatic check_trials(input string name);
    int first, second, code, bit_value, trial, low_clocks, high_clocks;
    bit fail = 1'b0;
    code = 32;
    bit_value = 32;
    trial = 0;
    for (int i = 0; i < trips.size() && !fail && trial < TRIALS; i++) begin
      check(!trip_switches[i], $sformatf("%s: trial %0d starts without a release", name, trial));
      first = trips[i];
      second = NO_TRIP;
      if (i + 1 < trips.size() && trip_switches[i + 1]) begin
        i++;
        second = trips[i];
      end
      check(trial_codes[trial] == code,
            $sformatf("%s: trial %0d at code %0d, expected %0d", name, trial, trial_codes[trial], code));
      low_clocks = first <= FIRST_TRIP_LIMIT - SYNCHRONISER_CLOCKS ? first + 2 : FIRST_TRIP_LIMIT;
      check(trial_low_clocks[trial] == low_clocks,
            $sformatf("%s: trial %0d low phase %0d clocks after a trip at %s", name, trial,
                      trial_low_clocks[trial], trip_text(first)));
      if (!first_trip_valid(first)) begin
        fail = 1'b1;
        check(second == NO_TRIP && trial_high_clocks[trial] == 0,
              $sformatf("%s: trial %0d ran its high phase", name, trial));
      end else begin
        high_clocks = second <= STEP_COUNT_LIMIT - SYNCHRONISER_CLOCKS ? second + 2 : STEP_COUNT_LIMIT;
        check(trial_high_clocks[trial] == high_clocks,
              $sformatf("%s: trial %0d high phase %0d clocks after a trip at %s", name, trial,
                        trial_high_clocks[trial], trip_text(second)));
        if (second <= STEP_COUNT_TARGET - SYNCHRONISER_CLOCKS - 1) code &= ~bit_value;
        bit_value >>= 1;
        code |= bit_value;
      end
      trial++;
    end
    check(trials == trial, $sformatf("%s: %0d trials, %0d with trips", name, trials, trial));
    if (!fail) begin
      check(trial == TRIALS, $sformatf("%s: %0d trials with trips", name, trial));
      fail = code == 0 || code == CODES - 1;
    end else begin
      code = trial_codes[trial - 1];
    end
    check(TRIM === 6'(code), $sformatf("%s: TRIM %0d after the trials' trips, expected %0d", name, TRIM, code));
    check(CAL_FAIL === fail,
          $sformatf("%s: CAL_FAIL %b after the trials' trips, expected %b", name, CAL_FAIL, fail));
  endtask

  task automatic check_search(input int expected, input bit expected_fail, input int expected_trials,
                              input string name);
    check(CAL_DONE === 1'b1, {name, ": no CAL_DONE"});
    check(CAL_FAIL === expected_fail,
          $sformatf("%s: CAL_FAIL %b, expected %b", name, CAL_FAIL, expected_fail));
    check(TRIM === 6'(expected), $sformatf("%s: TRIM %0d, expected %0d", name, TRIM, expected));
    check(autozero_clocks == AUTOZERO_CLOCKS, $sformatf("%s: auto-zero %0d clocks", name, autozero_clocks));
    check(trials == expected_trials, $sformatf("%s: %0d trials, expected %0d", name, trials, expected_trials));
    check(trial_reset_clocks.size() == trials,
          $sformatf("%s: %0d trial resets", name, trial_reset_clocks.size()));
    foreach (trial_reset_clocks[i])
      check(trial_reset_clocks[i] == TRIAL_RESET_CLOCKS,
            $sformatf("%s: trial reset %0d clocks", name, trial_reset_clocks[i]));
    check_trials(name);
  endtask

  function automatic string trial_text();
    string text = "";
    for (int i = 0; i < trials && i < 8; i++)
      text = {text, i == 0 ? "" : " ", $sformatf("%0d", trial_codes[i])};
    return text;
  endfunction

  // a search that the case means to end with or without CAL_FAIL
  task automatic run_search(input string name, input bit meant_fail, input bit requests,
                            output int expected, output bit expected_fail);
    real end_us;
    int expected_trials;
    string counted;
    reset_column(1'b0, 6'd0, name);
    expected_search(expected, expected_fail, expected_trials);
    check(expected_fail == meant_fail,
          $sformatf("%s: the account ends the search at code %0d with CAL_FAIL %b", name, expected, expected_fail));

    // READ and SHUTTER are ignored while the search runs, and SHUTTER held
    // high across CAL_DONE is not a request
    if (requests) begin
      repeat (100) @(negedge CLK);
      READ = 1'b1;
      SHUTTER = 1'b1;
      @(negedge CLK);
      READ = 1'b0;
      SHUTTER = 1'b0;
      repeat (100) @(negedge CLK);
      SHUTTER = 1'b1;
    end

    wait_search(end_us);
    check_search(expected, expected_fail, expected_trials, name);
    counted = "no step count";
    if (expected_trials == TRIALS && account_counts[TRIM] > STEP_COUNT_LIMIT)
      counted = "no second trip";
    else if (expected_trials == TRIALS)
      counted = $sformatf("step count %0d", account_counts[TRIM]);
    $display("%s: TRIM %0d (expected %0d), %s, CAL_FAIL %b, trial codes %s, end %.3f us",
             name, TRIM, expected, counted, CAL_FAIL, trial_text(), end_us);
    if (requests) begin
      check_idle(5, {name, ", SHUTTER held"});
      SHUTTER = 1'b0;
    end
  endtask

  // a search on the slopes of a case, then a step read at its code
  task automatic search(input string name, input bit meant_fail);
    int expected;
    bit expected_fail;
    run_search(name, meant_fail, 1'b1, expected, expected_fail);
    repeat (5) @(negedge CLK);
    step_read({name, ", step read"});
  endtask

  task automatic check_trial_clocks(input int last_high_clocks, input string name);
    for (int i = 0; i < TRIALS; i++) begin
      check(trial_low_clocks[i] == FIRST_TRIP_LIMIT,
            $sformatf("%s: trial %0d first trip after %0d clocks", name, i, trial_low_clocks[i]));
      check(trial_high_clocks[i] == (i < TRIALS - 1 ? STEP_COUNT_LIMIT : last_high_clocks),
            $sformatf("%s: trial %0d high phase %0d clocks", name, i, trial_high_clocks[i]));
    end
  endtask

  // searches on staircase ramps whose trips fall at the sequencer's limits
  task automatic latest_search(input string name, input bit meant_fail, input int last_high_clocks);
    int expected;
    bit expected_fail;
    run_search(name, meant_fail, 1'b0, expected, expected_fail);
    check_trial_clocks(last_high_clocks, name);
  endtask

  task automatic failing_search(input string name);
    int expected;
    bit expected_fail;
    run_search(name, 1'b1, 1'b0, expected, expected_fail);
    check(trials == 1, $sformatf("%s: %0d trials", name, trials));
  endtask

  task automatic load_trim(input logic [5:0] code);
    @(negedge CLK);
    TRIM_WR = 1'b1;
    TRIM_IN = code;
    @(negedge CLK);
    TRIM_WR = 1'b0;
    @(negedge CLK);
    check(TRIM === code, $sformatf("TRIM_WR while idle: TRIM %0d, expected %0d", TRIM, code));
  endtask

  initial begin
    int reset_trip, signal_trip;
    if (!$value$plusargs("cases=%s", case_folder)) $fatal(1, "sequencer_tb: no +cases=FOLDER");

    // reset with both resets low
    RST_N = 1'b0;
    DIV_RST_N = 1'b0;
    TRIM_WR = 1'b1;
    TRIM_IN = 6'd32;
    repeat (4) @(negedge CLK);
    load_case("typical");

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
    load_trim(6'd45);

    // reads of the typical column
    column_read(0.0, "dark");
    aimed_read(300);
    aimed_read(24);
    column_read(250.0, "250 mV, beyond the signal conversion");
    aimed_read(SIGNAL_CONV_CLOCKS - 2);
    aimed_read(SIGNAL_CONV_CLOCKS - 1);
    step_read("typical, step read at code 45");

    // shutters
    run_shutter(1, NO_TRIP, NO_TRIP, "shutter");
    run_shutter(1, NO_TRIP, NO_TRIP, "second shutter");
    run_shutter(200, NO_TRIP, NO_TRIP, "SHUTTER held for 200 clocks");
    run_shutter(1, 40, NO_TRIP, "SHUTTER again during a shutter");
    run_shutter(1, SHUTTER_CLOCKS - 1, NO_TRIP, "SHUTTER again in the last clock of a shutter");
    run_shutter(1, NO_TRIP, 30, "READ during a shutter");
    aimed_read(250);

    // shutter requests that a read drops
    aimed_read(300, -1);
    aimed_read(300, 400);
    aimed_read(300, READ_CLOCKS - 1);
    run_shutter(1, NO_TRIP, NO_TRIP, "shutter after the reads");

    // searches on slopes
    search("typical", 1'b0);
    search("fast_end", 1'b0);
    search("beyond_fast_end", 1'b1);
    search("slow_end", 1'b0);
    search("beyond_slow_end", 1'b1);
    search("slow_comparator_fast_end", 1'b0);
    search("slow_comparator_beyond_fast_end", 1'b1);
    search("slow_comparator_slow_end", 1'b0);
    search("slow_comparator_beyond_slow_end", 1'b1);

    // ramps that fail the search, and reads on them
    failing_search("flat_ramp");
    column_read(0.0, "dark");
    failing_search("jumping_ramp");
    column_read(0.0, "dark");
    failing_search("deep_start");
    column_read(0.0, "dark at code 32");
    check(trips.size() == 2 && trips[0] == RESET_CONV_CLOCKS - 2,
          "deep_start: the reset conversion misses its last counted clock");
    load_trim(6'd0);
    column_read(0.0, "dark at code 0");
    check(trips.size() == 2 && trips[0] == NO_TRIP && trips[1] != NO_TRIP,
          "deep_start: the reset conversion trips at code 0 or the signal conversion does not");

    // searches at the sequencer's limits
    latest_search("latest_first_trip", 1'b1, STEP_COUNT_LIMIT);
    failing_search("first_trip_too_late");
    check(trial_low_clocks[0] == FIRST_TRIP_LIMIT,
          $sformatf("first_trip_too_late: low phase %0d clocks", trial_low_clocks[0]));
    latest_search("longest_passing_search", 1'b0, STEP_COUNT_TARGET - 1);
    latest_search("last_trip_later", 1'b1, STEP_COUNT_TARGET);

    $display("failures = %0d", failures);
    $display("search_end_us = %.3f", search_end_us);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "logic bench failed");
    $finish;
  end

endmodule
