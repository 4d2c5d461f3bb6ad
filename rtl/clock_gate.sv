`timescale 1ps/1ps

// The kit's latch clock gate in the flow, and its behaviour in simulation.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_slgcp_1 gate (.GATE(enable), .SCE(1'b0), .CLK(clk), .GCLK(gated_clk));
`else
  logic latched;

  always_latch
    if (!clk) latched <= enable;

  assign gated_clk = clk & latched;
`endif

endmodule
