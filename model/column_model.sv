`timescale 1ns/100ps

module column_model #(
  parameter real STEP_NS = 1.0
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        DIV_RST_N,
  input  logic        READ,
  input  logic        STEP,
  input  logic        SHUTTER,
  input  logic        TRIM_WR,
  input  logic [5:0]  TRIM_IN,
  input  real         PHOTOCURRENT_E_PER_US,
  input  real         COLUMN_SIGNAL_MV,
  input  real         VDDA,
  input  logic        NOISE,
  output logic [5:0]  TRIM,
  output logic [10:0] CODE,
  output logic        CODE_VALID,
  output logic        CAL_DONE,
  output logic        CAL_FAIL
);

  localparam int CODES = 64;
  localparam int MOST_POINTS = 2048;

  logic RST, TX, SEL, AZ, SEL_COL, SEL_LO, SEL_HI, RAMP_RST, RAMP_START, PH1, PH2;
  logic COMP_LV = 1'b0;

  sequencer logic_core (.*);

  // parameters of the corner
  string parameter_names[$];
  real   parameter_values[$];

  real slope_mv_per_us [CODES];
  real ramp_mv [MOST_POINTS];
  int  ramp_points;
  real ramp_sample_ns;
  real transfer_e [MOST_POINTS];
  real transfer_mv [MOST_POINTS];
  int  transfer_points;
  real supply_v, slope_per_supply;
  real step_mv, tau_ns, delay_ns, noise_uv;
  int  noise_seed;
  integer draw_seed;

  function automatic real parameter_value(input string name);
    foreach (parameter_names[i])
      if (parameter_names[i] == name) return parameter_values[i];
    $fatal(1, "column_model: parameter %s is missing", name);
    return 0.0;
  endfunction

  task automatic read_parameters(input string path);
    int file, fields, number;
    string line, name, rest;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "column_model: cannot read the parameter file %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      name = "";
      rest = "";
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (fields != 2) $fatal(1, "column_model: %s:%0d is not a name and a number", path, number);
      foreach (parameter_names[i])
        if (parameter_names[i] == name) $fatal(1, "column_model: %s:%0d repeats %s", path, number, name);
      parameter_names.push_back(name);
      parameter_values.push_back(value);
    end
    $fclose(file);
  endtask

  function automatic int count_value(input string name, input int least, input int most);
    real value = parameter_value(name);
    if (value != $floor(value) || value < least || value > most)
      $fatal(1, "column_model: %s is %g, not a whole number from %0d to %0d", name, value, least, most);
    return int'(value);
  endfunction

  function automatic real positive_value(input string name);
    real value = parameter_value(name);
    if (!(value > 0.0)) $fatal(1, "column_model: %s is %g, not positive", name, value);
    return value;
  endfunction

  task automatic load_parameters(input string path);
    parameter_names.delete();
    parameter_values.delete();
    read_parameters(path);

    for (int code = 0; code < CODES; code++)
      slope_mv_per_us[code] = positive_value($sformatf("slope_mv_per_us_%0d", code));
    supply_v = positive_value("supply_v");
    slope_per_supply = parameter_value("slope_per_supply");

    ramp_points = count_value("ramp_points", 2, MOST_POINTS);
    ramp_sample_ns = positive_value("ramp_sample_ns");
    for (int k = 0; k < ramp_points; k++)
      ramp_mv[k] = parameter_value($sformatf("ramp_mv_%0d", k));

    transfer_points = count_value("transfer_points", 2, MOST_POINTS);
    for (int k = 0; k < transfer_points; k++) begin
      transfer_e[k] = parameter_value($sformatf("transfer_e_%0d", k));
      transfer_mv[k] = parameter_value($sformatf("transfer_mv_%0d", k));
      if (k > 0 && transfer_e[k] <= transfer_e[k - 1])
        $fatal(1, "column_model: transfer_e_%0d does not rise", k);
    end

    step_mv = positive_value("step_mv");
    tau_ns = positive_value("tau_ns");
    delay_ns = parameter_value("delay_ns");
    if (delay_ns < 0.0) $fatal(1, "column_model: delay_ns is negative");
    noise_uv = parameter_value("noise_uv");
    if (noise_uv < 0.0) $fatal(1, "column_model: noise_uv is negative");
    noise_seed = count_value("noise_seed", 1, 2147483647);
    draw_seed = noise_seed;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "column_model: no +parameters=FILE");
    load_parameters(path);
  end

  // pixel transfer curve, straight between its points and beyond its ends
  function automatic real transfer(input real electrons);
    int k = 1;
    while (k < transfer_points - 1 && electrons > transfer_e[k]) k++;
    return transfer_mv[k - 1] + (transfer_mv[k] - transfer_mv[k - 1]) *
           (electrons - transfer_e[k - 1]) / (transfer_e[k] - transfer_e[k - 1]);
  endfunction

  // The running ramp is the code-32 ramp from its release, scaled by the
  // code's slope and the supply, so it keeps that ramp's bow and kick.
  function automatic real ramp_from_release(input int code, input real time_ns, input real supply);
    real position = time_ns / ramp_sample_ns;
    int  k = int'($floor(position));
    real shape, scale;
    if (k < 0) k = 0;
    if (k > ramp_points - 2) k = ramp_points - 2;
    shape = ramp_mv[k] + (ramp_mv[k + 1] - ramp_mv[k]) * (position - k) - ramp_mv[0];
    scale = slope_mv_per_us[code] / slope_mv_per_us[32] *
            (1.0 + slope_per_supply * (supply / supply_v - 1.0));
    return ramp_mv[0] + scale * shape;
  endfunction

  // a normal draw from two uniform ones
  function real normal();
    real first, second;
    first = ($unsigned($random(draw_seed)) + 1.0) / 4294967297.0;
    second = ($unsigned($random(draw_seed)) + 0.0) / 4294967296.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
  endfunction

  // photodiode
  real well_e = 0.0;
  real column_mv = 0.0;

  always #(STEP_NS) well_e += PHOTOCURRENT_E_PER_US * STEP_NS * 1e-3;

  always @(posedge TX) begin
    if (SEL_COL) column_mv = transfer(well_e) + COLUMN_SIGNAL_MV;
    well_e = 0.0;
  end

  always @(posedge RST) column_mv = 0.0;

  // comparator input, stored while AZ is high
  real input_mv, stored_mv = 0.0;

  always @*
    if (SEL_COL)     input_mv = column_mv;
    else if (SEL_HI) input_mv = step_mv;
    else             input_mv = 0.0;

  // ramp, from the auto-zero level, and one noise draw a conversion
  real    ramp_level_mv = 0.0, noise_mv = 0.0, release_ns = 0.0;

  always @(negedge RAMP_RST) begin
    release_ns = $realtime;
    noise_mv = NOISE ? noise_uv * 1e-3 / $sqrt(2.0) * normal() : 0.0;
  end

  // preamp as a single pole, then a fixed delay to COMP_LV
  real preamp_mv = 0.0, difference_mv;
  logic decision = 1'b0;

  always #(STEP_NS) begin
    if (RAMP_RST !== 1'b0)
      ramp_level_mv = RAMP_START === 1'b1 ? ramp_mv[0] : 0.0;
    else
      ramp_level_mv = ramp_from_release(TRIM, $realtime - release_ns, VDDA);

    if (AZ === 1'b1) begin
      stored_mv = input_mv;
      preamp_mv = 0.0;
    end else begin
      difference_mv = ramp_level_mv - (input_mv - stored_mv) - noise_mv;
      preamp_mv = difference_mv + (preamp_mv - difference_mv) * $exp(-STEP_NS / tau_ns);
    end
    decision = preamp_mv > 0.0;
  end

  // The delay is taken in whole steps, so that COMP_LV moves only on the
  // step grid and a bench can keep its clock edges off it.
  always @(decision) COMP_LV <= #(STEP_NS * $floor(delay_ns / STEP_NS + 0.5)) decision;

endmodule
