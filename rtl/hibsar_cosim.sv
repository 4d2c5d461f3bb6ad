`timescale 1ps/1ps

// The Icarus shim of d_cosim passes each port as one 32-bit word, so no port
// here may be wider than 32 bits. Ports map to the d_cosim node lists in
// declaration order, most significant bit first.
module hibsar_cosim #(
  parameter logic [5:0] PRESET_P = 6'b000001,
  parameter logic [5:0] PRESET_N = 6'b000010,
  parameter int STEPS = 192,
  parameter int REPEATS = 8,
  parameter int NMC_LIMIT = 8
) (
  input  logic [10:0] din,
  output logic [6:0]  ctl_vec,
  output logic [21:0] up_vec,
  output logic [21:0] down_bar_vec,
  output logic [21:0] hold_bar_vec,
  output logic [27:0] user_vec
);

  logic clk, rst_n, pd, cal, cal_load, cmp_p, cmp_n;
  logic [3:0] cal_word_in;

  logic pre, track, top_rst, cmp_clk, sleep, tsg_en, tsg_pulse;
  logic [10:0] up_p, down_bar_p, hold_bar_p, up_n, down_bar_n, hold_bar_n;
  logic [9:0] dout;
  logic dvalid;
  logic [10:0] raw;
  logic [3:0] cal_word;
  logic cal_busy, cal_fail;

  assign {clk, rst_n, pd, cal, cal_word_in, cal_load, cmp_p, cmp_n} = din;

  assign ctl_vec = {pre, track, top_rst, cmp_clk, sleep, tsg_en, tsg_pulse};
  assign up_vec = {up_p, up_n};
  assign down_bar_vec = {down_bar_p, down_bar_n};
  assign hold_bar_vec = {hold_bar_p, hold_bar_n};
  assign user_vec = {dout, dvalid, raw, cal_word, cal_busy, cal_fail};

  hibsar_ctrl #(
    .PRESET_P(PRESET_P),
    .PRESET_N(PRESET_N),
    .STEPS(STEPS),
    .REPEATS(REPEATS),
    .NMC_LIMIT(NMC_LIMIT)
  ) ctrl (.*);

endmodule
