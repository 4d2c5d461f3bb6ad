`timescale 1ns/1ps

// Each decision is played just after the rising cmp_clk edge and inverted just after the falling
// clock edge, so a decision captured at any other edge is wrong.

module logic_tb;

  `include "hibsar_ctrl_harness.svh"

  localparam int STEPS = 192;
  localparam int UP = 1;
  localparam int DOWN = 2;

  `include "hibsar_ctrl_finish.svh"

  // checks, by group
  string group_name[0:15];
  int group_checks[0:15];
  int group_failures[0:15];
  int group = 0;
  string label = "start";

  initial begin
    group_name[0] = "start";
    for (int i = 0; i < 16; i++) begin
      group_checks[i] = 0;
      group_failures[i] = 0;
    end
  end

  task automatic fail(input string what);
    failures++;
    group_failures[group]++;
    $display("FAIL [%s: %s] at %0.2f ns: %s", group_name[group], label, $realtime, what);
  endtask

  // the message is formatted only when the check fails
  `define CHECK(ok, what) begin checks++; group_checks[group]++; if (!(ok)) fail(what); end

  // the model's tables
  logic [9:0] correct_table[0:16 * 2048 - 1];
  int order_group[0:9];
  int order_state[0:9][0:3];  // P for 0, N for 0, P for 1, N for 1
  logic [10:0] preset_up_p = '0;
  logic [10:0] preset_down_n = '0;
  int filler[$];
  int filler_next = 0;

  // drive expected after the first `decisions` decisions of code: {up_p, down_bar_p, hold_bar_p, up_n, down_bar_n, hold_bar_n}
  function automatic logic [65:0] expected_drive(logic [10:0] code, int decisions);
    logic [10:0] e_up_p = '0, e_dnb_p = '1, e_hb_p = '0, e_up_n = '0, e_dnb_n = '1, e_hb_n = '0;
    for (int i = 0; i < decisions && i < 10; i++) begin
      int g = order_group[i];
      int d = code[10 - i];
      e_hb_p[g] = 1'b1;
      e_hb_n[g] = 1'b1;
      if (order_state[i][2 * d] == UP) e_up_p[g] = 1'b1; else e_dnb_p[g] = 1'b0;
      if (order_state[i][2 * d + 1] == UP) e_up_n[g] = 1'b1; else e_dnb_n[g] = 1'b0;
    end
    return {e_up_p, e_dnb_p, e_hb_p, e_up_n, e_dnb_n, e_hb_n};
  endfunction

  wire [65:0] drive = {up_p, down_bar_p, hold_bar_p, up_n, down_bar_n, hold_bar_n};

  function automatic string show_drive(logic [65:0] value);
    return $sformatf("up_p %03h down_bar_p %03h hold_bar_p %03h up_n %03h down_bar_n %03h hold_bar_n %03h",
                     value[65:55], value[54:44], value[43:33], value[32:22], value[21:11], value[10:0]);
  endfunction

  // invariants at every clock edge
  `include "hibsar_ctrl_unknowns.svh"

  `include "hibsar_ctrl_asleep.svh"

  bit running = 1'b0;

  task automatic invariants();
    int unknown = unknown_outputs();
    `CHECK(unknown == 0, $sformatf("%0d output bits unknown", unknown));
    if (sleep) `CHECK(asleep_ok(), "power-down levels");
    `CHECK(tsg_en == cal_busy, "tsg_en differs from cal_busy");
  endtask

  // frame engine
  int edges = 0;
  logic [3:0] word_before;
  bit sleep_before = 1'b1;
  real sleep_time = 0.0;
  real wake_time = 0.0;
  real strobe_time = 0.0;
  int busy_rises = 0;

  bit in_frame = 1'b0;
  int frame_kind;
  logic [10:0] played;
  int frame_vector;
  int pulses = 0;
  int strobes = 0;
  int interrupted = 0;

  // queued vectors: the model's raw and dout
  int vector_raw[$];
  int vector_dout[$];
  int queue[$];
  int vectors_done = 0;

  // calibration plan
  bit plan_active = 1'b0;
  int plan_repeats;
  int plan_word;
  int plan_fail;
  int plan_frames;
  int plan_steps[0:7];
  int plan_codes[0:7][0:STEPS];
  int rep;
  int step_frame;
  int started;
  int cal_frames;
  bit repeat_open;
  real cal_frame_time;

  always @(negedge clk) begin
    word_before = cal_word;
    sleep_before = sleep;
    #1;
    if (running) invariants();
  end

  always @(posedge sleep) sleep_time = $realtime;
  always @(negedge sleep) wake_time = $realtime;
  real busy_time = 0.0;
  always @(posedge cal_busy) begin
    busy_rises++;
    busy_time = $realtime;
  end

  task automatic close_repeat();
    if (repeat_open) begin
      `CHECK(step_frame == plan_steps[rep],
            $sformatf("repeat %0d ran %0d step frames, the model's staircase %0d", rep, step_frame, plan_steps[rep]));
      repeat_open = 1'b0;
    end
  endtask

  task automatic finish_frame();
    int expected;
    strobes++;
    strobe_time = $realtime - 1.0;
    if (!in_frame) begin
      `CHECK(1'b0, "dvalid without a frame");
      return;
    end
    in_frame = 1'b0;
    `CHECK(pulses == 11, $sformatf("%0d comparator clocks in a frame", pulses));
    `CHECK(raw == played, $sformatf("raw %0d, code played %0d", raw, played));
    expected = correct_table[word_before * 2048 + played];
    `CHECK(dout == expected, $sformatf("dout %0d, the model's correct(%0d, %0d) is %0d", dout, played, word_before, expected));
    if (frame_vector >= 0) begin
      `CHECK(raw == vector_raw[frame_vector], $sformatf("raw %0d, the model's %0d", raw, vector_raw[frame_vector]));
      `CHECK(dout == vector_dout[frame_vector],
            $sformatf("dout %0d, the model's %0d (word %0d held)", dout, vector_dout[frame_vector], word_before));
      vectors_done++;
    end
  endtask

  task automatic start_frame();
    frame_kind = pre ? NORMAL : top_rst ? PRESET : STEP;
    frame_vector = -1;
    pulses = 0;
    in_frame = 1'b1;
    case (frame_kind)
      NORMAL: begin
        `CHECK(pre && top_rst && !track && !tsg_pulse && hold_bar_p == 11'h07f && hold_bar_n == 11'h07f
              && up_p == '0 && up_n == '0 && down_bar_p == '1 && down_bar_n == '1,
              $sformatf("normal frame set-up: %s", show_drive(drive)));
        if (plan_active && repeat_open) close_repeat();
        if (queue.size() > 0) begin
          frame_vector = queue.pop_front();
          played = 11'(vector_raw[frame_vector]);
        end else begin
          played = 11'(filler[filler_next]);
          filler_next = (filler_next + 1) % filler.size();
        end
      end
      PRESET: begin
        `CHECK(!pre && !track && !tsg_pulse && up_p == preset_up_p && hold_bar_p == preset_up_p && down_bar_p == '1
              && up_n == '0 && down_bar_n == ~preset_down_n && hold_bar_n == preset_down_n,
              $sformatf("preset frame set-up against the model's preset: %s", show_drive(drive)));
        played = '0;
        if (!plan_active) begin
          `CHECK(1'b0, "preset frame without a calibration");
        end else begin
          close_repeat();
          rep++;
          step_frame = 0;
          cal_frames++;
          cal_frame_time = $realtime - 1.0;
          if (rep >= plan_repeats) begin
            `CHECK(1'b0, $sformatf("repeat %0d, the model's calibration ends after %0d", rep, plan_repeats));
          end else begin
            played = 11'(plan_codes[rep][0]);
            repeat_open = 1'b1;
          end
        end
      end
      default: begin
        `CHECK(!pre && !track && up_p == '0 && up_n == '0 && down_bar_p == '1 && down_bar_n == '1
              && hold_bar_p == '0 && hold_bar_n == '0, $sformatf("step frame set-up: %s", show_drive(drive)));
        played = '0;
        if (!plan_active || !repeat_open) begin
          `CHECK(1'b0, "step frame outside a calibration repeat");
        end else begin
          step_frame++;
          cal_frames++;
          cal_frame_time = $realtime - 1.0;
          if (step_frame > STEPS) fail($sformatf("step frame %0d", step_frame));
          else played = 11'(plan_codes[rep][step_frame]);
        end
      end
    endcase
  endtask

  // raw and dout change only at a strobe
  logic [10:0] raw_held = '0;
  logic [9:0] dout_held = '0;

  always @(posedge clk) begin
    edges++;
    #1;
    if (running) begin
      invariants();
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
        // a frame cut by power-down: its vector waits for the next frame
        in_frame = 1'b0;
        interrupted++;
        if (frame_vector >= 0) queue.push_front(frame_vector);
      end
    end
  end

  // the comparator
  always @(posedge cmp_clk) begin
    int k;
    logic [65:0] expected;
    k = pulses;
    pulses++;
    #1;
    if (!in_frame || k > 10) begin
      `CHECK(1'b0, $sformatf("comparator clock %0d outside a frame's eleven", k));
    end else begin
      expected = expected_drive(played, k);
      `CHECK(drive == expected, $sformatf("drive before decision %0d of %0d: %s, the model's %s", k + 1, played,
                                         show_drive(drive), show_drive(expected)));
      cmp_p = played[10 - k];
      cmp_n = !cmp_p;
      @(negedge clk);
      #1;
      expected = expected_drive(played, k + 1);
      if (in_frame)
        `CHECK(drive == expected, $sformatf("drive after decision %0d of %0d: %s, the model's %s", k + 1, played,
                                           show_drive(drive), show_drive(expected)));
      cmp_p = !cmp_p;
      cmp_n = !cmp_n;
    end
  end

  // stimulus helpers
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #3.1;
  endtask

  task automatic flush();
    int limit = 16 * (queue.size() + 3);
    while ((queue.size() > 0 || in_frame && frame_vector >= 0) && limit > 0) begin
      @(posedge clk);
      limit--;
    end
    #2;
    `CHECK(queue.size() == 0 && !(in_frame && frame_vector >= 0), $sformatf("%0d vectors never played", queue.size()));
  endtask

  task automatic load_word(input int word);
    cal_word_in = 4'(word);
    #2.3 cal_load = 1'b1;
    cycles(4);
    cal_load = 1'b0;
    cycles(2);
    `CHECK(cal_word == 4'(word), $sformatf("cal_word %0d after loading %0d", cal_word, word));
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  // waits at most limit rising edges for the level, and reports whether it came
  task automatic wait_for_sleep(bit level, int limit, output bit ok);
    while (sleep !== level && limit > 0) begin
      @(posedge clk);
      #0.5;
      limit--;
    end
    ok = sleep === level;
  endtask

  task automatic wait_cal_frames(input int count);
    int limit = 16 * (count + 2);
    while (cal_frames < count && cal_busy && limit > 0) begin
      @(posedge clk);
      #1.5;
      limit--;
    end
    `CHECK(cal_frames >= count, $sformatf("the calibration ended after %0d frames, before frame %0d", cal_frames, count));
  endtask

  task automatic wait_idle(input int limit);
    while (cal_busy && limit > 0) begin
      @(posedge clk);
      limit--;
    end
  endtask

  // a strobe after the wake-up at wake_time must come 16 cycles later
  task automatic check_first_frame(input string what);
    real woke = wake_time;
    int strobes_before = strobes;
    int limit = 40;
    while (strobes == strobes_before && limit > 0) begin
      @(posedge clk);
      #2;
      limit--;
    end
    `CHECK(strobes > strobes_before && strobe_time - woke > 16 * PERIOD - 0.01 && strobe_time - woke < 16 * PERIOD + 0.01,
          $sformatf("%s: first strobe %0.2f ns after the wake-up edge", what, strobe_time - woke));
  endtask

  task automatic power_down();
    bit ok;
    cycles(1);
    #4.1 pd = 1'b1;
    wait_for_sleep(1'b1, 5, ok);
    `CHECK(ok, "power-down not entered");
  endtask

  task automatic wake_up();
    bit ok;
    pd = 1'b0;
    wait_for_sleep(1'b0, 5, ok);
    `CHECK(ok, "no wake-up");
  endtask

  // calibration
  task automatic calibrate(input string event_kind, input int frame, input int argument);
    logic [3:0] held = cal_word;
    real raised;
    int busy_before;
    bit ok;
    bit aborted = 1'b0;

    plan_active = 1'b1;
    rep = -1;
    step_frame = 0;
    cal_frames = 0;
    repeat_open = 1'b0;

    if (event_kind == "cal_edge") begin
      @(posedge clk);
      cal = 1'b1;
      raised = $realtime;
      busy_before = busy_rises;
      wait_edges(4);
      #1;
      `CHECK(busy_rises == busy_before + 1 && (busy_time - raised > 2 * PERIOD - 0.01 && busy_time - raised < 2 * PERIOD + 0.01
                                              || busy_time - raised > 3 * PERIOD - 0.01 && busy_time - raised < 3 * PERIOD + 0.01),
            $sformatf("cal raised at a clock edge: cal_busy %0.2f ns later", busy_time - raised));
      wait_edges(2);
      cal = 1'b0;
    end else if (event_kind == "after_wake") begin
      // cal raised one clock after pd falls: seen at the edge after the wake-up
      power_down();
      cycles(10);
      #1.3 pd = 1'b0;
      #(PERIOD) cal = 1'b1;
      cycles(5);
      `CHECK(busy_time - wake_time > PERIOD - 0.01 && busy_time - wake_time < PERIOD + 0.01,
            $sformatf("cal raised a clock after pd fell: cal_busy %0.2f ns after the wake-up", busy_time - wake_time));
      cal = 1'b0;
    end else begin
      cycles(1);
      #1.6 cal = 1'b1;
      cycles(4);
      cal = 1'b0;
    end
    `CHECK(cal_busy && tsg_en && !cal_fail && cal_word == held, "calibration start: cal_busy, tsg_en, cal_fail or cal_word");

    if (event_kind == "cal" || event_kind == "load") begin
      wait_cal_frames(frame);
      cycles(3);
      if (event_kind == "cal") begin
        busy_before = busy_rises;
        #1.1 cal = 1'b1;
        cycles(4);
        cal = 1'b0;
        `CHECK(busy_rises == busy_before, "cal during a calibration restarted it");
      end else begin
        cal_word_in = 4'(argument);
        #2.3 cal_load = 1'b1;
        cycles(5);
        cal_load = 1'b0;
        `CHECK(cal_word == held, $sformatf("cal_load during a calibration: cal_word %0d", cal_word));
      end
    end

    if (event_kind == "pd" || event_kind == "pd_pulse") begin
      wait_cal_frames(frame);
      cycles(5);
      #1.4 pd = 1'b1;
      if (event_kind == "pd_pulse") #(PERIOD) pd = 1'b0;
      wait_for_sleep(1'b1, 5, ok);
      `CHECK(ok, "power-down not entered during the calibration");
      #1;
      `CHECK(!cal_busy && !tsg_en && cal_fail && cal_word == held,
            $sformatf("power-down during a calibration: cal_busy %b, tsg_en %b, cal_fail %b, cal_word %0d, before %0d",
                      cal_busy, tsg_en, cal_fail, cal_word, held));
      aborted = 1'b1;
      plan_active = 1'b0;
      if (event_kind == "pd") begin
        cycles(20);
        wake_up();
      end else begin
        wait_for_sleep(1'b0, 3, ok);
        `CHECK(ok && wake_time - sleep_time > PERIOD - 0.01 && wake_time - sleep_time < PERIOD + 0.01,
              $sformatf("a one-clock pd pulse gave %0.2f ns of power-down", wake_time - sleep_time));
      end
      check_first_frame("after the aborted calibration");
    end

    if (event_kind == "pd_last") begin
      // pd is acted on at the edge that ends the last frame (argument 0) or one edge later (1)
      wait_cal_frames(plan_frames);
      // the last frame started at the edge before
      started = edges;
      wait (edges == started + 13 + argument);
      #3.1 pd = 1'b1;
      wait_for_sleep(1'b1, 5, ok);
      `CHECK(ok, "power-down not entered at the end of the calibration");
      `CHECK(sleep_time - cal_frame_time > (16 + argument) * PERIOD - 0.01 && sleep_time - cal_frame_time < (16 + argument) * PERIOD + 0.01,
            $sformatf("power-down %0.2f ns after the last frame started", sleep_time - cal_frame_time));
      #2;
      `CHECK(!cal_busy && !tsg_en, "calibration still running in power-down");
      if (argument == 0)
        `CHECK(strobe_time == sleep_time, "no dvalid at the edge where power-down is entered");
      if (argument == 0) begin
        close_repeat();
        plan_active = 1'b0;
        aborted = 1'b1;
      end
      cycles(12);
      wake_up();
      check_first_frame("after power-down at the end of a calibration");
    end

    if (!aborted) begin
      wait_idle((plan_frames + 4) * 16);
      `CHECK(!cal_busy, "the calibration does not end");
      cycles(1);
      `CHECK(rep + 1 == plan_repeats, $sformatf("%0d repeats run, the model's calibration %0d", rep + 1, plan_repeats));
    end
    `CHECK(!cal_busy && !tsg_en && cal_word == 4'(plan_word) && cal_fail == plan_fail[0],
          $sformatf("calibration end: cal_word %0d cal_fail %b cal_busy %b, expected %0d and %0d",
                    cal_word, cal_fail, cal_busy, plan_word, plan_fail));
    plan_active = 1'b0;
    repeat_open = 1'b0;
    cycles(3);
  endtask

  // awkward pd and cal edges
  task automatic push(input int expected_raw, input int expected_dout);
    vector_raw.push_back(expected_raw);
    vector_dout.push_back(expected_dout);
    queue.push_back(vector_raw.size() - 1);
  endtask

  // pd high for one clock period: power-down for one cycle, then a whole first frame
  task automatic pd_pulse(input int expected_raw, input int expected_dout);
    bit ok;
    int interrupted_before = interrupted;
    cycles(7);
    pd = 1'b1;
    #(PERIOD) pd = 1'b0;
    wait_for_sleep(1'b1, 4, ok);
    `CHECK(ok, "a one-clock pd pulse: no power-down");
    push(expected_raw, expected_dout);
    wait_for_sleep(1'b0, 3, ok);
    `CHECK(ok && wake_time - sleep_time > PERIOD - 0.01 && wake_time - sleep_time < PERIOD + 0.01,
          $sformatf("a one-clock pd pulse gave %0.2f ns of power-down", wake_time - sleep_time));
    `CHECK(interrupted == interrupted_before + 1, "a one-clock pd pulse did not cut the running frame");
    check_first_frame("after a one-clock pd pulse");
    flush();
  endtask

  // pd high for 3 ns between a falling and a rising edge: no edge samples it
  task automatic pd_glitch();
    real held = sleep_time;
    int strobes_before = strobes;
    @(posedge clk);
    #(PERIOD / 2 + 1.5) pd = 1'b1;
    #3 pd = 1'b0;
    cycles(40);
    `CHECK(sleep_time == held && strobes >= strobes_before + 2, "a pd glitch between edges acted");
  endtask

  // pd rising and falling exactly at rising clock edges: acted at the second or third edge
  task automatic pd_edge(input int expected_raw, input int expected_dout);
    real raised, lowered;
    bit ok;
    @(posedge clk);
    pd = 1'b1;
    raised = $realtime;
    wait_for_sleep(1'b1, 5, ok);
    `CHECK(ok && (sleep_time - raised > 2 * PERIOD - 0.01 && sleep_time - raised < 2 * PERIOD + 0.01
                 || sleep_time - raised > 3 * PERIOD - 0.01 && sleep_time - raised < 3 * PERIOD + 0.01),
          $sformatf("pd raised at a clock edge: power-down %0.2f ns later", sleep_time - raised));
    push(expected_raw, expected_dout);
    wait_edges(12);
    @(posedge clk);
    pd = 1'b0;
    lowered = $realtime;
    wait_for_sleep(1'b0, 5, ok);
    `CHECK(ok && (wake_time - lowered > 2 * PERIOD - 0.01 && wake_time - lowered < 2 * PERIOD + 0.01
                 || wake_time - lowered > 3 * PERIOD - 0.01 && wake_time - lowered < 3 * PERIOD + 0.01),
          $sformatf("pd lowered at a clock edge: wake-up %0.2f ns later", wake_time - lowered));
    check_first_frame("after pd fell at a clock edge");
    flush();
  endtask

  // cal raised and dropped in power-down, then raised in power-down and held across the wake-up
  task automatic cal_in_pd();
    int busy_before = busy_rises;
    logic [3:0] held = cal_word;
    logic fail_before = cal_fail;
    power_down();
    cycles(2);
    #1.3 cal = 1'b1;
    cycles(5);
    cal = 1'b0;
    cycles(5);
    cal = 1'b1;
    cycles(6);
    wake_up();
    cycles(40);
    cal = 1'b0;
    cycles(4);
    `CHECK(busy_rises == busy_before && !cal_busy && cal_word == held && cal_fail == fail_before,
          "cal during power-down started a calibration or changed the word");
  endtask

  // cal raised as pd falls: its rising edge reaches the logic at the wake-up edge, still in power-down, and is ignored
  task automatic cal_at_wake();
    int busy_before = busy_rises;
    logic [3:0] held = cal_word;
    power_down();
    cycles(10);
    #1.3;
    pd = 1'b0;
    cal = 1'b1;
    cycles(8);
    cal = 1'b0;
    cycles(30);
    `CHECK(busy_rises == busy_before && !cal_busy && cal_word == held, "cal raised as pd fell started a calibration");
  endtask

  // a word loaded in power-down is held through it and used after the wake-up
  task automatic load_in_pd(input int word);
    power_down();
    cycles(3);
    load_word(word);
    cycles(10);
    `CHECK(sleep && cal_word == 4'(word), "word loaded in power-down");
    wake_up();
    cycles(2);
    `CHECK(cal_word == 4'(word), "the word loaded in power-down is lost at the wake-up");
  endtask

  // wake-up latency: the first dvalid comes at the 19th rising edge after pd falls, with the model's code
  task automatic wake(input int expected_raw, input int expected_dout, input int offset_ps);
    logic [3:0] held = cal_word;
    real lowered;
    int strobes_before;
    int limit = 40;
    power_down();
    push(expected_raw, expected_dout);
    cycles(30);
    strobes_before = strobes;
    @(posedge clk);
    #(offset_ps / 1000.0) pd = 1'b0;
    lowered = $realtime;
    while (strobes == strobes_before && limit > 0) begin
      @(posedge clk);
      #2;
      limit--;
    end
    `CHECK(strobes == strobes_before + 1 && strobe_time - lowered > 18 * PERIOD && strobe_time - lowered <= 19 * PERIOD
          && strobe_time - lowered >= 225.0 && strobe_time - lowered <= 237.5,
          $sformatf("first dvalid %0.2f ns after pd falls", strobe_time - lowered));
    `CHECK(cal_word == held, "cal_word changed across power-down");
    flush();
  endtask

  // command interpreter
  initial begin
    string path, table_path, command, event_kind, comment;
    int fd, count, value, a, b, c, groups;
    int row[0:6];

    if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("table=%s", table_path)) begin
      $display("logic_tb needs +vectors= and +table=");
      $fatal(1);
    end
    $readmemh(table_path, correct_table);
    if ($isunknown(correct_table[16 * 2048 - 1])) begin
      $display("the correction table %s is incomplete", table_path);
      $fatal(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("cannot open %s", path);
      $fatal(1);
    end

    groups = 0;

    while ($fscanf(fd, "%s", command) == 1) begin
      if (command == "#") begin
        value = $fgets(comment, fd);
        label = comment.substr(1, comment.len() - 2);
      end else if (command == "order") begin
        value = $fscanf(fd, "%d", a);
        for (int i = 0; i < 6; i++) value = $fscanf(fd, "%d", row[i]);
        if (row[0] != row[3]) $fatal(1, "order: groups differ");
        order_group[a] = row[0];
        order_state[a][0] = row[1];
        order_state[a][1] = row[2];
        order_state[a][2] = row[4];
        order_state[a][3] = row[5];
      end else if (command == "preset") begin
        value = $fscanf(fd, "%d %d", a, b);
        preset_up_p = 11'(a);
        preset_down_n = 11'(b);
      end else if (command == "filler") begin
        value = $fscanf(fd, "%d", count);
        for (int i = 0; i < count; i++) begin
          value = $fscanf(fd, "%d", a);
          filler.push_back(a);
        end
      end else if (command == "start") begin
        // reset with the clock running, then the wake-up and the first frame
        #2 rst_n = 1'b0;
        #1;
        `CHECK(sleep && asleep_ok() && !dvalid && dout == '0 && raw == '0 && cal_word == '0 && !cal_busy && !cal_fail,
              "reset levels");
        #29.4 rst_n = 1'b1;
        running = 1'b1;
        cycles(8);
      end else if (command == "group") begin
        value = $fscanf(fd, "%s", comment);
        groups++;
        group = groups;
        group_name[group] = comment;
        label = "-";
      end else if (command == "load") begin
        value = $fscanf(fd, "%d", a);
        label = $sformatf("load %0d", a);
        load_word(a);
      end else if (command == "convert") begin
        value = $fscanf(fd, "%d %d", a, b);
        push(a, b);
      end else if (command == "flush") begin
        label = "conversions";
        flush();
      end else if (command == "plan") begin
        value = $fscanf(fd, "%d %d %d %d", plan_repeats, plan_word, plan_fail, plan_frames);
        for (int r = 0; r < plan_repeats; r++) begin
          value = $fscanf(fd, "%s %d", comment, a);
          if (comment != "repeat") $fatal(1, "plan: repeat line expected");
          plan_steps[r] = a;
          for (int n = 0; n <= STEPS; n++) begin
            value = $fscanf(fd, "%d", a);
            plan_codes[r][n] = a;
          end
        end
      end else if (command == "calibrate") begin
        value = $fscanf(fd, "%s %d %d", event_kind, a, b);
        if (event_kind != "none") label = $sformatf("%s, %s %0d %0d", label, event_kind, a, b);
        calibrate(event_kind, a, b);
      end else if (command == "pd_pulse") begin
        value = $fscanf(fd, "%d %d", a, b);
        label = "one-clock pd pulse";
        pd_pulse(a, b);
      end else if (command == "pd_glitch") begin
        label = "pd glitch between edges";
        pd_glitch();
      end else if (command == "pd_edge") begin
        value = $fscanf(fd, "%d %d", a, b);
        label = "pd at clock edges";
        pd_edge(a, b);
      end else if (command == "cal_in_pd") begin
        label = "cal in power-down";
        cal_in_pd();
      end else if (command == "cal_at_wake") begin
        label = "cal raised as pd falls";
        cal_at_wake();
      end else if (command == "load_in_pd") begin
        value = $fscanf(fd, "%d", a);
        label = $sformatf("load %0d in power-down", a);
        load_in_pd(a);
      end else if (command == "wake") begin
        value = $fscanf(fd, "%d %d %d", a, b, c);
        label = $sformatf("wake-up, pd falling %0d ps after an edge", c);
        wake(a, b, c);
      end else if (command == "end") begin
        break;
      end else begin
        $display("unknown command %s", command);
        $fatal(1);
      end
    end
    if (command != "end") begin
      $display("the vectors end without 'end'");
      $fatal(1);
    end
    cycles(2);
    running = 1'b0;
    for (int i = 0; i <= groups; i++)
      $display("group %s: %0d checks, %0d failures", group_name[i], group_checks[i], group_failures[i]);
    $display("vectors played: %0d of %0d", vectors_done, vector_raw.size());
    finish_run("logic_tb");
  end

  initial watchdog("logic_tb", 50ms);

endmodule
