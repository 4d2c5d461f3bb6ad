`timescale 1ns/1ps

// A reset that is already low at time zero makes no negedge in Icarus, so the flops would only be
// reset at the first clock edge. rst_n is therefore driven high at time zero and then asserted.

module logic_reset_tb;

  localparam real PERIOD = 12.5;
  localparam int UNITS = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [3:0] cal_word_in = 4'd5;
  logic cmp_p = 1'b0;
  // per controller: pd high in 0 and 2, cal and cal_load held high in 2 and 3
  logic [UNITS - 1:0] pd = 4'b0101;
  logic [UNITS - 1:0] cal = 4'b1100;

  initial forever #(PERIOD / 2) clk = ~clk;

  // a known but changing comparator decision, updated away from the clock edges
  logic [6:0] lfsr = 7'h5a;
  always @(posedge clk) begin
    #2;
    lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
    cmp_p = lfsr[0];
  end

  logic [UNITS * 101 - 1:0] unknown_seen = '0;

  for (genvar g = 0; g < UNITS; g++) begin : units
    `include "hibsar_ctrl_outputs.svh"

    hibsar_ctrl dut (
      .clk, .rst_n, .pd(pd[g]), .cal(cal[g]), .cal_word_in, .cal_load(cal[g]),
      .cmp_p, .cmp_n(!cmp_p),
      .pre, .track, .top_rst, .cmp_clk, .sleep, .tsg_en, .tsg_pulse,
      .up_p, .down_bar_p, .hold_bar_p, .up_n, .down_bar_n, .hold_bar_n,
      .dout, .dvalid, .raw, .cal_word, .cal_busy, .cal_fail
    );

    wire [10:0] i = {dut.clk, dut.rst_n, dut.pd, dut.cal, dut.cal_word_in, dut.cal_load, dut.cmp_p, dut.cmp_n};
    wire [100:0] o = {pre, track, top_rst, cmp_clk, sleep, tsg_en, tsg_pulse,
                      up_p, down_bar_p, hold_bar_p, up_n, down_bar_n, hold_bar_n,
                      dout, dvalid, raw, cal_word, cal_busy, cal_fail};
  end

  wire [UNITS * 101 - 1:0] outputs = {units[3].o, units[2].o, units[1].o, units[0].o};
  wire [UNITS * 11 - 1:0] inputs = {units[3].i, units[2].i, units[1].i, units[0].i};

  int samples = 0;
  int strobes = 0;

  task automatic sample();
    if ($isunknown(inputs)) begin
      $display("an input is unknown at %0.2f ns: %b", $realtime, inputs);
      $fatal(1);
    end
    for (int i = 0; i < UNITS * 101; i++)
      if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;
    samples++;
  endtask

  task automatic sample_cycles(int count);
    repeat (count) begin
      @(posedge clk);
      #1 sample();
      @(negedge clk);
      #1 sample();
    end
  endtask

  // the wake-up and the first frames must happen with pd low, or the samples after release say little
  always @(posedge units[1].dvalid) strobes++;

  initial begin
    int unknowns;

    // two clock edges with every flop unknown, then reset between edges
    #25.3 rst_n = 1'b0;
    #1 sample();
    sample_cycles(6);
    #3.1 rst_n = 1'b1;
    sample_cycles(60);

    // reset again in the middle of a frame
    @(posedge clk);
    #4.4 rst_n = 1'b0;
    #1 sample();
    sample_cycles(6);
    #2.2 rst_n = 1'b1;
    sample_cycles(60);

    unknowns = $countones(unknown_seen);
    for (int unit = 0; unit < UNITS; unit++)
      if (unknown_seen[unit * 101 +: 101] != '0)
        $display("unit %0d (pd %0d, cal and cal_load %0d): unknown output bits %b", unit, unit % 2 == 0, unit >= 2,
                 unknown_seen[unit * 101 +: 101]);
    if (strobes < 4) begin
      $display("the controller with pd low strobed %0d times after the releases", strobes);
      $fatal(1);
    end
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("logic_reset_tb done");
    $finish;
  end

endmodule
