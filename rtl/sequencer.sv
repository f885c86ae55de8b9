`timescale 1ns/100ps

module sequencer (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        DIV_RST_N,
  input  logic        READ,
  input  logic        STEP,
  input  logic        SHUTTER,
  input  logic        TRIM_WR,
  input  logic [5:0]  TRIM_IN,
  input  logic        COMP_LV,
  output logic        RST,
  output logic        TX,
  output logic        SEL,
  output logic        AZ,
  output logic        SEL_COL,
  output logic        SEL_LO,
  output logic        SEL_HI,
  output logic        RAMP_RST,
  output logic        RAMP_START,
  output logic        PH1,
  output logic        PH2,
  output logic [5:0]  TRIM,
  output logic [10:0] CODE,
  output logic        CODE_VALID,
  output logic        CAL_DONE,
  output logic        CAL_FAIL
);

  localparam int RESET_CLOCKS      = 50;
  localparam int SETTLE_CLOCKS     = 300;
  localparam int PEDESTAL_CLOCKS   = 8;
  localparam int RESET_CONV_CLOCKS = 128;
  localparam int TRANSFER_CLOCKS   = 58;
  localparam int SIGNAL_CONV_CLOCKS = 704;
  localparam int END_CLOCKS        = 20;
  localparam int SHUTTER_RESET_CLOCKS = 20;
  localparam int SHUTTER_HOLD_CLOCKS  = 30;
  localparam int SHUTTER_END_CLOCKS   = 10;
  localparam int AUTOZERO_CLOCKS   = 30;
  localparam int CAL_END_CLOCKS    = 4;
  localparam int STEP_COUNT_LIMIT  = 128;
  localparam int STEP_COUNT_TARGET = 127;

  // The trial reset is short because the reset follower settles with a time
  // constant under 20 ns, and an error of the start level moves only the
  // first trip, not the counted step.
  localparam int TRIAL_RESET_CLOCKS = 8;

  // The ramp starts 7 to 9 mV below CAL_LO, so at the slowest slope of a
  // search (212 uV a clock) and with 7 clocks of comparator lag and
  // synchroniser the first trip lands by clock 50. A limit of 56 keeps the
  // longest search within 12 us of the release of RST_N.
  localparam int FIRST_TRIP_LIMIT  = 56;

  // A first trip earlier than this is refused, because the pedestal puts it
  // near count 24 even at the fastest trimmed slope, so an earlier one means
  // the ramp started at or above CAL_LO.
  localparam int FIRST_TRIP_EARLIEST = 8;

  typedef enum logic [4:0] {
    IDLE,
    START,
    READ_RESET,
    READ_SETTLE,
    PEDESTAL,
    RESET_CONV,
    TRANSFER,
    SIGNAL_SETTLE,
    SIGNAL_CONV,
    READ_END,
    SHUTTER_EMPTY,
    SHUTTER_RESET,
    SHUTTER_HOLD,
    SHUTTER_TRANSFER,
    SHUTTER_END,
    AUTOZERO,
    TRIAL_RESET,
    TRIAL_LOW,
    TRIAL_HIGH,
    CAL_END
  } state_t;

  state_t      state, state_next;
  logic [9:0]  phase;
  logic        step_read;
  logic        reset_meta, reset_n;
  logic        divider_meta, divider_reset_n;
  logic [4:0]  divider;
  logic        comp_meta, comp_sync;
  logic        armed, done;
  logic        sensing, trip;
  logic        last_trial, trial_clear;
  logic [5:0]  trial_bit, trim_next;
  logic        state_clk, phase_clk, search_clk;
  logic        shutter_previous, shutter_request;
  logic        count_clear, count_down, count_up;

  // reset synchronisers
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  always_ff @(posedge CLK or negedge DIV_RST_N)
    if (!DIV_RST_N) {divider_reset_n, divider_meta} <= 2'b00;
    else            {divider_reset_n, divider_meta} <= {divider_meta, 1'b1};

  // two-phase ramp clock, CLK/32
  always_ff @(posedge CLK or negedge divider_reset_n)
    if (!divider_reset_n) begin
      divider <= '0;
      PH1 <= 1'b0;
      PH2 <= 1'b0;
    end else begin
      divider <= divider + 5'd1;
      PH1 <= (divider + 5'd1) <= 5'd14;
      PH2 <= (divider + 5'd1) >= 5'd16 && (divider + 5'd1) <= 5'd30;
    end

  // The state and the controls are clocked only when the state changes, and
  // the phase counter and the trip detection stop while idle.
  clock_gate state_gate (.CLK(CLK), .ENABLE(state_next != state), .GATED_CLK(state_clk));
  clock_gate phase_gate (.CLK(CLK), .ENABLE(state != IDLE), .GATED_CLK(phase_clk));

  // The comparator synchroniser stops while idle. Every read and the search
  // run at least 30 clocks before their first conversion, so it follows
  // COMP_LV again long before a trip can count.
  always_ff @(posedge phase_clk or negedge reset_n)
    if (!reset_n) {comp_sync, comp_meta} <= 2'b00;
    else          {comp_sync, comp_meta} <= {comp_meta, COMP_LV};

  // shutter request on a rising edge
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) shutter_previous <= 1'b0;
    else          shutter_previous <= SHUTTER;

  assign shutter_request = SHUTTER && !shutter_previous;

  // trip detection
  assign sensing = state == RESET_CONV || state == SIGNAL_CONV ||
                   state == TRIAL_LOW  || state == TRIAL_HIGH;
  assign trip = sensing && armed && comp_sync && !done;

  always_ff @(posedge phase_clk or negedge reset_n)
    if (!reset_n) begin
      armed <= 1'b0;
      done  <= 1'b0;
    end else if (state_next != state) begin
      armed <= 1'b0;
      done  <= 1'b0;
    end else begin
      armed <= sensing && (armed || !comp_sync);
      done  <= done || trip;
    end

  assign last_trial = trial_bit[0];

  // next state
  always_comb begin
    state_next = state;
    case (state)
      START:
        if (TRIM_WR) state_next = IDLE;
        else         state_next = AUTOZERO;
      // A read drops a shutter request of the same clock, because its own
      // transfer empties the photodiode as well.
      IDLE:
        if (READ && CAL_DONE)                  state_next = READ_RESET;
        else if (shutter_request && CAL_DONE) state_next = SHUTTER_EMPTY;
      READ_RESET:
        if (phase == RESET_CLOCKS - 1) state_next = READ_SETTLE;
      READ_SETTLE:
        if (phase == SETTLE_CLOCKS - 1) state_next = PEDESTAL;
      PEDESTAL:
        if (phase == PEDESTAL_CLOCKS - 1) state_next = RESET_CONV;
      RESET_CONV:
        if (phase == RESET_CONV_CLOCKS - 1) state_next = TRANSFER;
      TRANSFER:
        if (phase == TRANSFER_CLOCKS - 1) state_next = SIGNAL_SETTLE;
      SIGNAL_SETTLE:
        if (phase == SETTLE_CLOCKS - 1) state_next = SIGNAL_CONV;
      SIGNAL_CONV:
        if (phase == SIGNAL_CONV_CLOCKS - 1) state_next = READ_END;
      READ_END:
        if (phase == END_CLOCKS - 1) state_next = IDLE;
      // The shutter empties the photodiode with the sense node held, then
      // repeats a read's transfer with the sense node floating, because the
      // charge that TX spills back into the photodiode at turn-off depends on
      // the sense node's impedance. With TX opening on the held sense node the
      // first read landed 3 to 10 counts off the steady dark level.
      SHUTTER_EMPTY:
        if (phase == TRANSFER_CLOCKS - 1) state_next = SHUTTER_RESET;
      SHUTTER_RESET:
        if (phase == SHUTTER_RESET_CLOCKS - 1) state_next = SHUTTER_HOLD;
      SHUTTER_HOLD:
        if (phase == SHUTTER_HOLD_CLOCKS - 1) state_next = SHUTTER_TRANSFER;
      SHUTTER_TRANSFER:
        if (phase == TRANSFER_CLOCKS - 1) state_next = SHUTTER_END;
      SHUTTER_END:
        if (phase == SHUTTER_END_CLOCKS - 1) state_next = IDLE;
      AUTOZERO:
        if (phase == AUTOZERO_CLOCKS - 1) state_next = TRIAL_RESET;
      TRIAL_RESET:
        if (phase == TRIAL_RESET_CLOCKS - 1) state_next = TRIAL_LOW;
      TRIAL_LOW:
        if (trip && phase < FIRST_TRIP_EARLIEST - 1)
          state_next = CAL_END;
        else if (trip)
          state_next = TRIAL_HIGH;
        else if (phase == FIRST_TRIP_LIMIT - 1)
          state_next = CAL_END;
      TRIAL_HIGH:
        if ((trip || phase == STEP_COUNT_LIMIT - 1) && last_trial)
          state_next = CAL_END;
        else if (trip || phase == STEP_COUNT_LIMIT - 1)
          state_next = TRIAL_RESET;
      CAL_END:
        if (phase == CAL_END_CLOCKS - 1) state_next = IDLE;
      default:
        state_next = IDLE;
    endcase
  end

  always_ff @(posedge state_clk or negedge reset_n)
    if (!reset_n) state <= START;
    else          state <= state_next;

  // phase counter
  always_ff @(posedge phase_clk or negedge reset_n)
    if (!reset_n)                 phase <= '0;
    else if (state_next != state) phase <= '0;
    else                          phase <= phase + 10'd1;

  // trim search registers, stopped during reads
  clock_gate search_gate (
    .CLK(CLK),
    .ENABLE(state == START || state == AUTOZERO || state == TRIAL_RESET ||
            state == TRIAL_LOW || state == TRIAL_HIGH || (state == IDLE && TRIM_WR)),
    .GATED_CLK(search_clk)
  );

  // a trip before the target count means the slope is too high
  assign trial_clear = trip && phase < STEP_COUNT_TARGET - 1;
  assign trim_next   = (trial_clear ? TRIM & ~trial_bit : TRIM) | (trial_bit >> 1);

  always_ff @(posedge search_clk or negedge reset_n)
    if (!reset_n) begin
      TRIM      <= '0;
      trial_bit <= '0;
    end else if ((state == START || state == IDLE) && TRIM_WR) begin
      TRIM      <= TRIM_IN;
    end else if (state == AUTOZERO && state_next == TRIAL_RESET) begin
      TRIM      <= 6'b100000;
      trial_bit <= 6'b100000;
    end else if (state == TRIAL_HIGH && state_next != TRIAL_HIGH) begin
      TRIM      <= trim_next;
      trial_bit <= trial_bit >> 1;
    end

  // read mode
  always_ff @(posedge state_clk or negedge reset_n)
    if (!reset_n)                                   step_read <= 1'b0;
    else if (state == IDLE && state_next != IDLE)   step_read <= STEP;

  // cds counter
  assign count_clear = state == READ_SETTLE && phase == 0;
  assign count_down  = state == RESET_CONV  && !done && !trip;
  assign count_up    = state == SIGNAL_CONV && !done && !trip;

  cds_counter counter (
    .CLK(CLK),
    .RST_N(reset_n),
    .CLEAR(count_clear),
    .COUNT_DOWN(count_down),
    .COUNT_UP(count_up),
    .COUNT(CODE)
  );

  // controls, registered from the next state when it changes
  logic step_next, pixel_next;
  assign step_next  = state == IDLE ? STEP : step_read;
  assign pixel_next = !step_next;

  always_ff @(posedge state_clk or negedge reset_n)
    if (!reset_n) begin
      {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= 9'b000_0000_10;
      CODE_VALID <= 1'b0;
      CAL_DONE   <= 1'b0;
      CAL_FAIL   <= 1'b0;
    end else begin
      case (state_next)
        READ_RESET:    {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= {1'b1, pixel_next, 1'b0, 1'b1, pixel_next, step_next, 1'b0, 1'b1, 1'b0};
        READ_SETTLE:   {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= {1'b1, 1'b0, 1'b0, 1'b1, pixel_next, step_next, 1'b0, 1'b1, 1'b0};
        PEDESTAL:      {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= {1'b1, 1'b0, 1'b0, 1'b0, pixel_next, step_next, 1'b0, 1'b1, 1'b1};
        RESET_CONV:    {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= {1'b1, 1'b0, 1'b0, 1'b0, pixel_next, step_next, 1'b0, 1'b0, 1'b1};
        TRANSFER:      {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= {1'b1, 1'b0, pixel_next, 1'b0, pixel_next, 1'b0, step_next, 1'b1, 1'b1};
        SIGNAL_SETTLE: {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= {1'b1, 1'b0, 1'b0, 1'b0, pixel_next, 1'b0, step_next, 1'b1, 1'b1};
        SIGNAL_CONV:   {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= {1'b1, 1'b0, 1'b0, 1'b0, pixel_next, 1'b0, step_next, 1'b0, 1'b1};
        SHUTTER_EMPTY: {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= 9'b111_0000_10;
        SHUTTER_RESET: {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= 9'b110_0000_10;
        SHUTTER_HOLD:  {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= 9'b100_0000_10;
        SHUTTER_TRANSFER: {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= 9'b101_0000_10;
        SHUTTER_END:   {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= 9'b100_0000_10;
        AUTOZERO:      {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= 9'b000_1010_10;
        TRIAL_RESET:   {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= 9'b000_0010_11;
        TRIAL_LOW:     {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= 9'b000_0010_01;
        TRIAL_HIGH:    {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= 9'b000_0001_01;
        default:       {SEL, RST, TX, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START} <= 9'b000_0000_10;
      endcase

      if (state_next == READ_RESET)                       CODE_VALID <= 1'b0;
      else if (state_next == READ_END)                    CODE_VALID <= 1'b1;

      if (state == START && TRIM_WR)                      CAL_DONE <= 1'b1;
      else if (state == CAL_END && state_next == IDLE)    CAL_DONE <= 1'b1;

      // A search that ends at either end of the trim fails, because its last
      // trial pointed beyond that end. The last trial decides only bit 0, so
      // the check takes its outcome and the five bits above. This covers a
      // search in which no trial saw its second trip as well, because each of
      // its trials keeps its bit.
      if (state == TRIAL_LOW && state_next == CAL_END)    CAL_FAIL <= 1'b1;
      else if (state == TRIAL_HIGH && state_next == CAL_END &&
               (trial_clear ? TRIM[5:1] == 5'd0 : TRIM[5:1] == 5'd31)) CAL_FAIL <= 1'b1;
    end

endmodule
