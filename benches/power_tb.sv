`timescale 1ns/1ps

// The comparator answers 1 ns after cmp_clk rises and inverts its answer as cmp_clk falls, which is
// the timing of its port constraints, so a decision captured at any other edge is wrong.

module power_tb;

  `include "hibsar_ctrl_harness.svh"

  localparam int CYCLES = 16;
  localparam real SAMPLE = 3.0;
  localparam real DECIDE = 1.0;
  localparam real LEAD = 1.0;

  `include "hibsar_ctrl_finish.svh"

  // checks
  string phase = "reset";

  task automatic fail(input string what);
    failures++;
    $display("FAIL [%s] at %0.2f ns: %s", phase, $realtime, what);
  endtask

  `define CHECK(ok, what) begin checks++; if (!(ok)) fail(what); end

  `include "hibsar_ctrl_unknowns.svh"

  `include "hibsar_ctrl_asleep.svh"

  // the model's codes, in the order the frames come
  int normal_raw[$];
  int normal_dout[$];
  int calibration_kind[$];
  int calibration_raw[$];
  int calibration_dout[$];

  task automatic read_codes(input string path, input bit calibration);
    int fd, raw_code, dout_code, kind;
    string name;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(fd, "%s %d %d", name, raw_code, dout_code) == 3) begin
      kind = name == "normal" ? NORMAL : name == "preset" ? PRESET : name == "step" ? STEP : -1;
      if (kind < 0 || calibration != (kind != NORMAL)) $fatal(1, "%s: a frame of kind %s", path, name);
      if (calibration) begin
        calibration_kind.push_back(kind);
        calibration_raw.push_back(raw_code);
        calibration_dout.push_back(dout_code);
      end else begin
        normal_raw.push_back(raw_code);
        normal_dout.push_back(dout_code);
      end
    end
    $fclose(fd);
  endtask

  // frame engine
  bit running = 1'b0;
  bit window = 1'b0;
  bit sleep_before = 1'b1;
  bit in_frame = 1'b0;
  int frame_kind;
  logic [10:0] played;
  int expected_dout;
  bit frame_in_window = 1'b0;
  int pulses = 0;
  int frames_started = 0;
  int frames_checked = 0;
  int window_frames_checked = 0;
  real frame_time = 0.0;
  real preset_time = -1.0;
  logic [10:0] raw_held = '0;
  logic [9:0] dout_held = '0;

  task automatic finish_frame();
    if (!in_frame) begin
      `CHECK(1'b0, "dvalid without a frame");
      return;
    end
    in_frame = 1'b0;
    `CHECK(pulses == 11, $sformatf("%0d comparator clocks in a frame", pulses));
    `CHECK(raw == played, $sformatf("raw %0d, code played %0d", raw, played));
    `CHECK(dout == 10'(expected_dout), $sformatf("dout %0d, the model's %0d for raw %0d", dout, expected_dout, played));
    frames_checked++;
    if (frame_in_window) window_frames_checked++;
  endtask

  task automatic start_frame();
    frame_kind = pre ? NORMAL : top_rst ? PRESET : STEP;
    pulses = 0;
    in_frame = 1'b1;
    frame_in_window = window;
    frames_started++;
    frame_time = $realtime - SAMPLE;
    played = '0;
    expected_dout = 0;
    if (frame_kind == NORMAL) begin
      if (normal_raw.size() == 0) begin
        `CHECK(1'b0, "no code left for a conversion frame");
      end else begin
        played = 11'(normal_raw.pop_front());
        expected_dout = normal_dout.pop_front();
      end
    end else begin
      if (frame_kind == PRESET) preset_time = frame_time;
      if (calibration_raw.size() == 0) begin
        `CHECK(1'b0, "no code left for a calibration frame");
      end else begin
        `CHECK(calibration_kind[0] == frame_kind,
              $sformatf("frame kind %0d, the model's calibration has %0d", frame_kind, calibration_kind[0]));
        void'(calibration_kind.pop_front());
        played = 11'(calibration_raw.pop_front());
        expected_dout = calibration_dout.pop_front();
      end
    end
  endtask

  always @(negedge clk) sleep_before = sleep;

  // a calibration that ends must end with the model's word
  int cal_word_expected;
  bit busy_before = 1'b0;

  always @(posedge clk) begin
    int unknown;
    #(SAMPLE);
    if (running) begin
      unknown = unknown_outputs();
      `CHECK(unknown == 0, $sformatf("%0d output bits unknown", unknown));
      `CHECK(tsg_en == cal_busy, "tsg_en differs from cal_busy");
      if (sleep) `CHECK(asleep_ok(), "power-down levels");
      if (busy_before && !cal_busy)
        `CHECK(cal_word == 4'(cal_word_expected) && !cal_fail,
              $sformatf("calibration end: cal_word %0d cal_fail %b, the model's word %0d", cal_word, cal_fail, cal_word_expected));
      busy_before = cal_busy;
      if (dvalid) begin
        finish_frame();
        raw_held = raw;
        dout_held = dout;
      end else begin
        `CHECK(raw === raw_held && dout === dout_held, "raw or dout changed without dvalid");
      end
      if (!sleep && (sleep_before || dvalid)) begin
        start_frame();
      end else if (sleep && in_frame) begin
        in_frame = 1'b0;
      end
    end
  end

  // the comparator
  always @(posedge cmp_clk) begin
    int k;
    k = pulses;
    pulses++;
    #(DECIDE);
    if (!in_frame || k > 10) begin
      `CHECK(1'b0, $sformatf("comparator clock %0d outside a frame's eleven", k));
    end else begin
      cmp_p = played[10 - k];
      cmp_n = !cmp_p;
      @(negedge cmp_clk);
      // nonblocking, so that a register clocked at the same instant still takes the decision in the RTL
      cmp_p <= !cmp_p;
      cmp_n <= !cmp_n;
    end
  end

  // stimulus helpers
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #3.1;
  endtask

  task automatic wait_frames(input int count);
    int limit = CYCLES * (count + 3);
    while (frames_started < count && limit > 0) begin
      @(posedge clk);
      #(SAMPLE + 0.1);
      limit--;
    end
    if (frames_started < count) $fatal(1, "frame %0d never started", count);
  endtask

  // The window opens LEAD before the rising edge at start, when no cell switches, and $dumpall
  // closes it by writing its end time.
  task automatic dump_window(input string path, input int frames, input real start);
    if (start - LEAD <= $realtime) $fatal(1, "the window would open in the past");
    #(start - LEAD - $realtime);
    $dumpfile(path);
    $dumpvars(2, dut);
    window = 1'b1;
    $display("window_start_ps = %0d", longint'($realtime * 1000));
    #(frames * CYCLES * PERIOD);
    $dumpall;
    $display("window_end_ps = %0d", longint'($realtime * 1000));
    window = 1'b0;
  endtask

  initial begin
    string scenario, normal_path, calibration_path, sdf_path, vcd_path;
    int settle, frames, word, limit;

    if (!$value$plusargs("scenario=%s", scenario) || !$value$plusargs("normal=%s", normal_path)
        || !$value$plusargs("calibration=%s", calibration_path) || !$value$plusargs("sdf=%s", sdf_path)
        || !$value$plusargs("vcd=%s", vcd_path) || !$value$plusargs("settle=%d", settle)
        || !$value$plusargs("frames=%d", frames) || !$value$plusargs("word=%d", word)
        || !$value$plusargs("cal_word=%d", cal_word_expected))
      $fatal(1, "power_tb needs +scenario= +normal= +calibration= +sdf= +vcd= +settle= +frames= +word= +cal_word=");
    if (scenario != "convert" && scenario != "calibrate" && scenario != "power_down")
      $fatal(1, "unknown scenario %s", scenario);
    read_codes(normal_path, 1'b0);
    read_codes(calibration_path, 1'b1);
    $sdf_annotate(sdf_path, dut);

    // reset in power-down with the clock running, then the word loaded
    pd = 1'b1;
    #2 rst_n = 1'b0;
    #29.4 rst_n = 1'b1;
    running = 1'b1;
    cycles(8);
    phase = "load";
    cal_word_in = 4'(word);
    #2.3 cal_load = 1'b1;
    cycles(4);
    cal_load = 1'b0;
    cycles(2);
    `CHECK(sleep && cal_word == 4'(word), $sformatf("cal_word %0d after loading %0d in power-down", cal_word, word));

    phase = "conversions";
    pd = 1'b0;
    wait_frames(settle);

    if (scenario == "convert") begin
      phase = "conversion window";
      dump_window(vcd_path, frames, frame_time + CYCLES * PERIOD);
    end

    // the window starts with the first step frame
    if (scenario == "calibrate") begin
      @(posedge clk);
      #1.6 cal = 1'b1;
      cycles(4);
      cal = 1'b0;
      `CHECK(cal_busy && tsg_en && !cal_fail, "calibration start");
      limit = 3 * CYCLES;
      while (preset_time < 0.0 && limit > 0) begin
        @(posedge clk);
        #(SAMPLE + 0.1);
        limit--;
      end
      if (preset_time < 0.0) $fatal(1, "no preset frame after the calibration request");
      phase = "calibration window";
      dump_window(vcd_path, frames, preset_time + CYCLES * PERIOD);
    end

    if (scenario == "power_down") begin
      @(posedge clk);
      #4.1 pd = 1'b1;
      cycles(4);
      `CHECK(sleep, "power-down not entered");
      cycles(CYCLES);
      phase = "power-down window";
      dump_window(vcd_path, frames, $realtime - 3.1 + PERIOD);
    end

    // the last frame of the window ends at the edge after it
    phase = "after the window";
    cycles(2);
    running = 1'b0;
    $display("frames_checked = %0d", frames_checked);
    $display("window_frames_checked = %0d", window_frames_checked);
    finish_run("power_tb");
  end

  initial watchdog("power_tb", 1ms);

endmodule
