`timescale 1ns/100ps

// The precision is 100 ps because the co-simulation's shim reports a time
// reversal whenever ngspice rejects a step of more than one precision unit
// after the logic has advanced. The logic has no delays and is clocked every
// 10 ns, so the coarser precision changes no clocked decision.

// d_cosim numbers the bits of a vector port from its left end, so both
// vectors are declared ascending and element k is the bridge's pin k.
module column_logic (
  input  logic [0:13] inputs,
  output logic [0:30] outputs
);

  sequencer logic_core (
    .CLK        (inputs[0]),
    .RST_N      (inputs[1]),
    .DIV_RST_N  (inputs[2]),
    .READ       (inputs[3]),
    .STEP       (inputs[4]),
    .SHUTTER    (inputs[5]),
    .TRIM_WR    (inputs[6]),
    .TRIM_IN    (inputs[7:12]),
    .COMP_LV    (inputs[13]),
    .RST        (outputs[0]),
    .TX         (outputs[1]),
    .SEL        (outputs[2]),
    .AZ         (outputs[3]),
    .SEL_COL    (outputs[4]),
    .SEL_LO     (outputs[5]),
    .SEL_HI     (outputs[6]),
    .RAMP_RST   (outputs[7]),
    .RAMP_START (outputs[8]),
    .PH1        (outputs[9]),
    .PH2        (outputs[10]),
    .TRIM       (outputs[11:16]),
    .CODE       (outputs[17:27]),
    .CODE_VALID (outputs[28]),
    .CAL_DONE   (outputs[29]),
    .CAL_FAIL   (outputs[30])
  );

endmodule
