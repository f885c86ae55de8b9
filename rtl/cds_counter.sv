`timescale 1ns/100ps

module clock_gate (
  input  logic CLK,
  input  logic ENABLE,
  output logic GATED_CLK
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 latch_gate (.GCLK(GATED_CLK), .CLK(CLK), .GATE(ENABLE));
`else
  logic enable_latched;

  // transparent while the clock is low
  always_latch
    if (!CLK) enable_latched <= ENABLE;

  assign GATED_CLK = CLK & enable_latched;
`endif

endmodule

module cds_counter (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CLEAR,
  input  logic        COUNT_DOWN,
  input  logic        COUNT_UP,
  output logic [10:0] COUNT
);

  logic gated_clk;

  // clock only while clearing or counting
  clock_gate gate (.CLK(CLK), .ENABLE(CLEAR | COUNT_DOWN | COUNT_UP), .GATED_CLK(gated_clk));

  always_ff @(posedge gated_clk or negedge RST_N)
    if (!RST_N)
      COUNT <= '0;
    else if (CLEAR)
      COUNT <= '0;
    else if (COUNT_DOWN)
      COUNT <= COUNT - 11'd1;
    else if (COUNT_UP)
      COUNT <= COUNT + 11'd1;

endmodule
