`timescale 1ps/1ps

// q takes rise_d at the rising edge of rise_clk and fall_d at the falling
// edge of fall_clk. Only one of the two flops toggles at an edge, so q changes
// once through one XOR and cannot glitch. A flop left unclocked keeps q, so
// either clock may be gated in the cycles where q holds.
module dual_edge_reg #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] INIT = '0
) (
  input  logic             rise_clk,
  input  logic             fall_clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] rise_d,
  input  logic [WIDTH-1:0] fall_d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] rise_q, fall_q;

  always_ff @(posedge rise_clk or negedge rst_n)
    if (!rst_n) rise_q <= INIT;
    else rise_q <= rise_d ^ fall_q;

  always_ff @(negedge fall_clk or negedge rst_n)
    if (!rst_n) fall_q <= '0;
    else fall_q <= fall_d ^ rise_q;

  assign q = rise_q ^ fall_q;

endmodule
