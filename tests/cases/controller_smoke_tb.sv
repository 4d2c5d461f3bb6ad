`timescale 1ns/1ps

module controller_smoke_tb #(
  parameter logic [5:0] PRESET_P = 6'b000001,
  parameter logic [5:0] PRESET_N = 6'b000010,
  parameter int PRESET_CODE = 1048,
  parameter real DUTY = 0.5
);

  localparam real PERIOD = 12.5;
  localparam real OFFSET = 0.1;

  `include "hibsar_ctrl_inputs.svh"

  `include "hibsar_ctrl_outputs.svh"

  hibsar_ctrl #(.PRESET_P(PRESET_P), .PRESET_N(PRESET_N)) dut (.*);

  // switch states, active high
  wire [10:0] dn_p = ~down_bar_p;
  wire [10:0] hold_p = ~hold_bar_p;
  wire [10:0] dn_n = ~down_bar_n;
  wire [10:0] hold_n = ~hold_bar_n;

  // rising edges stay on the 12.5 ns grid whatever the duty cycle
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD * DUTY);
      clk = 1'b0;
      #(PERIOD * (1.0 - DUTY));
    end
  end

  int failures = 0;
  int checks = 0;
  int reset_unknowns = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  // behavioural DAC and comparator, in codes at calibration resolution
  real x_in = 1024.5;
  real x_top = 1024.0;
  real x_conv = 1024.0;
  real gap = 0.0;
  real step = 0.36;

  function automatic real weight(int group);
    if (group < 6) return 16.0 * (1 << group);
    if (group == 6) return 0.0;
    return 32.0 / (32.0 - gap) * (1 << (group - 7));
  endfunction

  function automatic real dac_level(logic [10:0] up_pos, logic [10:0] down_pos,
                                    logic [10:0] up_neg, logic [10:0] down_neg);
    real level = 0.0;
    for (int i = 0; i < 11; i++) begin
      if (up_pos[i]) level += weight(i) / 2.0;
      if (down_pos[i]) level -= weight(i) / 2.0;
      if (down_neg[i]) level += weight(i) / 2.0;
      if (up_neg[i]) level -= weight(i) / 2.0;
    end
    return level;
  endfunction

  function automatic int reference_code(real x);
    real level = 0.0;
    int code = 0;
    int group;
    bit decision;
    for (int j = 0; j <= 10; j++) begin
      decision = x + OFFSET > 1024.0 + level;
      code = 2 * code + decision;
      group = j < 6 ? 5 - j : 16 - j;
      if (j < 10) level += decision ? weight(group) : -weight(group);
    end
    return code;
  endfunction

  always @(posedge cmp_clk) begin
    bit decision;
    x_conv = x_top;
    decision = x_top + OFFSET > 1024.0 + dac_level(up_p, dn_p, up_n, dn_n);
    cmp_p <= #1 decision;
    cmp_n <= #1 !decision;
  end

  // the top plates keep the sampled input, or the preset charge when not tracking
  always @(negedge top_rst)
    x_top = track ? x_in : 1024.0 + dac_level(up_p, dn_p, up_n, dn_n);

  always @(posedge tsg_pulse)
    if (tsg_en) x_top = x_top - step;

  // output checks at every clock edge
  bit running = 1'b0;

  `include "hibsar_ctrl_unknowns.svh"

  function automatic bit plates_legal();
    return ((up_p & dn_p) | (up_p & hold_p) | (dn_p & hold_p)) == '0
        && ((up_n & dn_n) | (up_n & hold_n) | (dn_n & hold_n)) == '0
        && !(up_p[6] || dn_p[6] || up_n[6] || dn_n[6]);
  endfunction

  function automatic bit asleep_ok();
    return top_rst && hold_p == '1 && hold_n == '1 && up_p == '0 && dn_p == '0
        && up_n == '0 && dn_n == '0 && !pre && !track && !cmp_clk && !tsg_en && !tsg_pulse;
  endfunction

  always @(clk) if (running) begin
    #1;
    check(unknown_outputs() == 0, "unknown output");
    check(plates_legal(), "more than one switch closed on a plate, or sampling unit switched");
    check(!(pre && track), "pre and track together");
    check(!tsg_pulse || tsg_en, "staircase pulse while disabled");
    if (sleep) check(asleep_ok(), "power-down levels");
    if (cmp_clk)
      check(up_n == dn_p && dn_n == up_p && hold_n == hold_p, "N side does not mirror P side");
  end

  // frame monitor, with its own count of falling crossings
  logic [3:0] word_before;
  int strobes = 0;
  int cmp_pulses = 0;
  bit frame_preset = 1'b0;
  bit frame_step = 1'b0;
  bit in_repeat = 1'b0;
  int last_code = 0;
  int nmc_seen[0:15];
  int nmc_count = 0;
  int preset_codes = 0;

  always @(negedge clk) word_before = cal_word;
  always @(posedge cmp_clk) cmp_pulses++;
  always @(sleep) cmp_pulses = 0;
  always @(negedge top_rst) if (!track) frame_preset = 1'b1;
  always @(posedge tsg_pulse) frame_step = 1'b1;

  // staircase pulse of exactly one period, rising edge to rising edge
  realtime pulse_start;
  int pulses = 0;

  bit pulse_high = 1'b0;

  always @(posedge tsg_pulse) begin
    pulse_start = $realtime;
    pulse_high = 1'b1;
    check(clk, "staircase pulse starts away from a rising clock edge");
  end

  always @(negedge tsg_pulse) if (pulse_high) begin
    pulse_high = 1'b0;
    pulses++;
    check($realtime - pulse_start > PERIOD - 0.001 && $realtime - pulse_start < PERIOD + 0.001,
          $sformatf("staircase pulse of %0.3f ns", $realtime - pulse_start));
    check(clk, "staircase pulse ends away from a rising clock edge");
  end

  always @(posedge dvalid) begin
    int expected;
    #1;
    strobes++;
    expected = reference_code(x_conv);
    check(raw == expected, $sformatf("raw %0d, reference %0d", raw, expected));
    expected = (raw - word_before * (raw >> 5)) >> 1;
    check(dout == expected, $sformatf("dout %0d, expected %0d", dout, expected));
    check(cmp_pulses == 11, $sformatf("%0d comparator clocks in a frame", cmp_pulses));
    cmp_pulses = 0;
    if (frame_preset) begin
      if (gap == 0.0) begin
        check(raw == PRESET_CODE, $sformatf("preset code %0d", raw));
        preset_codes++;
      end
      last_code = raw;
      in_repeat = 1'b1;
    end else if (frame_step && in_repeat) begin
      if (last_code >= 1024 && raw < 1024) begin
        nmc_seen[nmc_count % 16] = last_code - raw - 1;
        nmc_count++;
        in_repeat = 1'b0;
      end else begin
        last_code = raw;
      end
    end
    frame_preset = 1'b0;
    frame_step = 1'b0;
  end

  // stimulus helpers
  task automatic cycles(int count);
    repeat (count) @(posedge clk);
    #3.1;
  endtask

  task automatic load_word(logic [3:0] word);
    cal_word_in = word;
    #2.3 cal_load = 1'b1;
    cycles(4);
    cal_load = 1'b0;
    cycles(2);
  endtask

  task automatic start_calibration();
    #4.7 cal = 1'b1;
    cycles(4);
    cal = 1'b0;
    check(cal_busy && tsg_en && !cal_fail, "calibration start");
  endtask

  task automatic wait_calibration();
    wait (!cal_busy);
    cycles(1);
  endtask

  // known answers: raw, then dout for w = 0 to 4
  real known_input[0:6] = '{0.4, 15.7, 511.5, 1023.6, 1024.3, 1500.2, 2047.9};
  int known_raw[0:6] = '{0, 15, 511, 1023, 1024, 1500, 2047};
  int known_dout[0:6][0:4] = '{
    '{0, 0, 0, 0, 0},
    '{7, 7, 7, 7, 7},
    '{255, 248, 240, 233, 225},
    '{511, 496, 480, 465, 449},
    '{512, 496, 480, 464, 448},
    '{750, 727, 704, 681, 658},
    '{1023, 992, 960, 929, 897}
  };

  initial begin
    real pd_fall;
    int strobes_before;

    // reset before the first clock edge, then with the clock running
    #2 rst_n = 1'b0;
    #1 reset_unknowns += unknown_outputs();
    cycles(3);
    reset_unknowns += unknown_outputs();
    check(sleep && asleep_ok() && !dvalid && dout == '0 && raw == '0 && cal_word == '0
          && !cal_busy && !cal_fail, "reset levels");
    #1.7 rst_n = 1'b1;
    running = 1'b1;
    cycles(40);

    // known inputs for every word from 0 to 4
    for (int w = 0; w <= 4; w++) begin
      load_word(4'(w));
      check(cal_word == 4'(w), $sformatf("cal_word %0d after loading %0d", cal_word, w));
      for (int k = 0; k < 7; k++) begin
        @(posedge dvalid);
        #1 x_in = known_input[k];
        @(posedge dvalid);
        #1;
        check(raw == known_raw[k], $sformatf("input %0.1f gives raw %0d", known_input[k], raw));
        check(dout == known_dout[k][w], $sformatf("input %0.1f, w %0d gives dout %0d", known_input[k], w, dout));
      end
    end
    cycles(1);

    // gap of 2.5 codes: two missing codes in every repeat, and a load while busy is ignored
    gap = 2.5;
    nmc_count = 0;
    start_calibration();
    load_word(4'd9);
    check(cal_word == 4'd4, "cal_load accepted during calibration");
    wait_calibration();
    check(nmc_count == 8, $sformatf("%0d repeats counted", nmc_count));
    for (int k = 0; k < 8; k++) check(nmc_seen[k] == 2, $sformatf("repeat %0d counted %0d", k, nmc_seen[k]));
    check(cal_word == 4'd2 && !cal_fail, $sformatf("cal_word %0d after a gap of 2.5", cal_word));

    // Counts of 4, 4, 4, 2, 2, 2, 2, 2 must round to 3. The coarser staircase is
    // still finer than the narrowest code (0.81 codes at a gap of 2.5), and a gap
    // of exactly 4 is avoided because it leaves codes of zero width.
    gap = 4.2;
    step = 0.7;
    nmc_count = 0;
    start_calibration();
    wait (nmc_count == 3) gap = 2.5;
    wait_calibration();
    check(nmc_count == 8 && nmc_seen[2] == 4 && nmc_seen[3] == 2, "four, then two missing codes");
    check(cal_word == 4'd3 && !cal_fail, $sformatf("cal_word %0d after mixed gaps", cal_word));

    // ten missing codes exceed the limit
    gap = 10.0;
    step = 0.36;
    nmc_count = 0;
    start_calibration();
    wait_calibration();
    check(nmc_count == 1 && nmc_seen[0] == 10, "ten missing codes counted once");
    check(cal_word == 4'd3 && cal_fail, "calibration with ten missing codes must fail and keep the word");

    // no staircase, no crossing
    gap = 0.0;
    step = 0.0;
    strobes_before = strobes;
    start_calibration();
    wait_calibration();
    check(cal_word == 4'd3 && cal_fail, "calibration without a crossing must fail");
    check(strobes - strobes_before >= 193 && strobes - strobes_before <= 195,
          $sformatf("%0d frames before giving up", strobes - strobes_before));
    check(preset_codes == 1, "one preset frame at zero gap");

    // power-down aborts a calibration, and cal is ignored while it lasts
    gap = 2.5;
    step = 0.36;
    start_calibration();
    repeat (5) @(posedge dvalid);
    #3.3 pd = 1'b1;
    cycles(4);
    check(sleep && !cal_busy && cal_fail && !tsg_en && cal_word == 4'd3, "power-down abort");
    cal = 1'b1;
    strobes_before = strobes;
    cycles(30);
    check(strobes == strobes_before, "dvalid during power-down");
    check(!cal_busy, "cal accepted during power-down");
    load_word(4'd5);
    check(cal_word == 4'd5, "cal_load ignored during power-down");

    // wake-up: the first strobe carries a valid code
    gap = 0.0;
    x_in = 700.3;
    #5.9 pd = 1'b0;
    pd_fall = $realtime;
    @(posedge dvalid);
    check($realtime - pd_fall >= 225.0 && $realtime - pd_fall <= 237.5,
          $sformatf("first dvalid %0.2f ns after pd falls", $realtime - pd_fall));
    #1 check(raw == 700, $sformatf("first code after wake-up %0d", raw));
    check(!cal_busy, "cal held through power-down must not start a calibration");
    cal = 1'b0;
    repeat (2) @(posedge dvalid);

    // reset in the middle of a frame
    cycles(5);
    #2.2 rst_n = 1'b0;
    running = 1'b0;
    #1 reset_unknowns += unknown_outputs();
    check(sleep && asleep_ok() && !dvalid && dout == '0 && raw == '0 && cal_word == '0
          && !cal_busy && !cal_fail, "reset levels in a frame");
    cycles(2);

    check(pulses > 100, $sformatf("only %0d staircase pulses", pulses));
    $display("pulses = %0d", pulses);
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2ms;
    $display("FAIL: watchdog");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
