`timescale 1ps/1ps

module hibsar_ctrl #(
  parameter logic [5:0] PRESET_P = 6'b000001,
  parameter logic [5:0] PRESET_N = 6'b000010,
  parameter int STEPS = 192,
  parameter int REPEATS = 8,
  parameter int NMC_LIMIT = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        cal,
  input  logic [3:0]  cal_word_in,
  input  logic        cal_load,
  input  logic        cmp_p,
  input  logic        cmp_n,

  output logic        pre,
  output logic        track,
  output logic        top_rst,
  output logic        cmp_clk,
  output logic        sleep,
  output logic        tsg_en,
  output logic        tsg_pulse,
  output logic [10:0] up_p,
  output logic [10:0] down_bar_p,
  output logic [10:0] hold_bar_p,
  output logic [10:0] up_n,
  output logic [10:0] down_bar_n,
  output logic [10:0] hold_bar_n,

  output logic [9:0]  dout,
  output logic        dvalid,
  output logic [10:0] raw,
  output logic [3:0]  cal_word,
  output logic        cal_busy,
  output logic        cal_fail
);

  localparam int SAMPLING = 6;
  localparam logic [10:0] MID_SCALE = 11'd1024;
  localparam int STEP_WIDTH = $clog2(STEPS + 1);
  localparam int REPEAT_WIDTH = $clog2(REPEATS + 1);
  localparam int SUM_WIDTH = $clog2(REPEATS * NMC_LIMIT + REPEATS / 2 + 1);

  typedef enum logic [1:0] {NORMAL, PRESET, STEP} frame_t;

  typedef struct packed {
    logic        pre;
    logic        track;
    logic        top_rst;
    logic        tsg_pulse;
    logic [10:0] up_p;
    logic [10:0] down_bar_p;
    logic [10:0] hold_bar_p;
    logic [10:0] up_n;
    logic [10:0] down_bar_n;
    logic [10:0] hold_bar_n;
  } drive_t;

  // top switches closed, every plate on vcm
  // down and hold are active low, so each needs a single inverter in dac_switch
  localparam drive_t IDLE = {4'b0010, 11'd0, 11'h7ff, 11'd0, 11'd0, 11'h7ff, 11'd0};

  // capacitor switched after the decision taken at the falling edge of a cycle:
  // m5 to m0 in cycles 4 to 9, then l3 to l0 in cycles 10 to 13
  function automatic logic [10:0] group_of(logic [3:0] at_cycle);
    return 11'b1 << ((at_cycle <= 4'd9) ? 9 - int'(at_cycle) : 20 - int'(at_cycle));
  endfunction

  function automatic drive_t frame_setup(frame_t kind);
    drive_t setup = IDLE;
    case (kind)
      NORMAL: begin
        setup.pre = 1'b1;
        setup.hold_bar_p[SAMPLING:0] = '1;
        setup.hold_bar_n[SAMPLING:0] = '1;
      end
      PRESET: begin
        setup.up_p[5:0] = PRESET_P;
        setup.hold_bar_p[5:0] = PRESET_P;
        setup.down_bar_n[5:0] = ~PRESET_N;
        setup.hold_bar_n[5:0] = PRESET_N;
      end
      default: setup.top_rst = 1'b0;
    endcase
    return setup;
  endfunction

  logic reset_n;
  logic pd_sync, cal_sync, load_sync;
  logic cal_last, load_last;

  logic [3:0] cycle;
  frame_t frame, frame_next;
  logic [10:0] code;
  logic cmp_enable;
  drive_t drive, drive_rise, drive_fall;

  logic [STEP_WIDTH-1:0] steps;
  logic [REPEAT_WIDTH-1:0] repeats;
  logic [SUM_WIDTH-1:0] nmc_sum;
  logic [10:0] last_code;

  // reset and inputs
  synchronizer reset_sync (
    .clk, .rst_n, .d(1'b1), .q(reset_n)
  );

  // Reset high: the converter waits until pd is seen low, and a cal or
  // cal_load level held through reset is not taken for a rising edge.
  synchronizer #(.WIDTH(3), .INIT(3'b111)) input_sync (
    .clk, .rst_n(reset_n), .d({pd, cal, cal_load}), .q({pd_sync, cal_sync, load_sync})
  );

  // frame sequencing
  wire frame_end = !sleep && cycle == 4'd14;
  wire frame_start = !pd_sync && (sleep || cycle == 4'd14);

  wire cal_request = cal_sync && !cal_last && !cal_busy && !sleep;
  wire load_request = load_sync && !load_last && !cal_busy;

  // calibration count
  wire crossing = last_code >= MID_SCALE && code < MID_SCALE;
  wire [10:0] nmc = last_code - code - 11'd1;
  wire [SUM_WIDTH-1:0] sum_next = nmc_sum + SUM_WIDTH'(nmc);
  wire [SUM_WIDTH-1:0] sum_rounded = sum_next + SUM_WIDTH'(REPEATS / 2);

  logic cal_done, cal_error;

  always_comb begin
    frame_next = NORMAL;
    cal_done = 1'b0;
    cal_error = 1'b0;
    if (!sleep)
      case (frame)
        NORMAL: if (cal_busy) frame_next = PRESET;
        PRESET: frame_next = STEP;
        default:
          if (crossing) begin
            if (nmc > 11'(NMC_LIMIT)) cal_error = 1'b1;
            else if (repeats == REPEAT_WIDTH'(REPEATS - 1)) cal_done = 1'b1;
            else frame_next = PRESET;
          end else if (steps == STEP_WIDTH'(STEPS - 1)) begin
            cal_error = 1'b1;
          end else begin
            frame_next = STEP;
          end
      endcase
  end

  // correction at calibration resolution, never negative for any word
  wire [10:0] corrected = code - cal_word * code[10:5];

  // clock gates
  // Each gated group is clocked only in the cycles where one of its registers
  // may change, and every such register keeps its own write condition. The
  // enables come from the frame counter and the synchronised inputs alone,
  // never from cmp_p, which arrives after the gate's latch has closed. A gate
  // for falling-edge registers is opened for the whole cycle, so its enable
  // is set one cycle ahead from next_cycle.
  wire [3:0] next_cycle = sleep ? 4'd15 : cycle + 4'd1;
  wire awake_next = !pd_sync;
  wire park = pd_sync && !sleep;

  logic result_clk, frame_clk, code_clk, drive_rise_clk, control_rise_clk, control_fall_clk;
  wire [10:0] drive_fall_clk;

  clock_gate result_gate (.clk, .enable(frame_end || dvalid), .gated_clk(result_clk));
  clock_gate frame_gate (.clk, .enable(frame_start || park || cal_request || load_request), .gated_clk(frame_clk));
  clock_gate code_gate (
    .clk, .enable(awake_next && next_cycle >= 4'd4 && next_cycle <= 4'd14), .gated_clk(code_clk)
  );

  // free clock: counter, synchronisers and edge detectors
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cal_last <= 1'b1;
      load_last <= 1'b1;
      cycle <= 4'd0;
    end else begin
      cal_last <= cal_sync;
      load_last <= load_sync;
      if (!pd_sync) cycle <= sleep ? 4'd15 : cycle + 4'd1;
    end

  // results, once a frame, and the strobe for one cycle after it
  always_ff @(posedge result_clk or negedge reset_n)
    if (!reset_n) begin
      dvalid <= 1'b0;
      raw <= '0;
      dout <= '0;
      last_code <= '0;
    end else begin
      dvalid <= frame_end;
      if (frame_end) begin
        raw <= code;
        dout <= corrected[10:1];
        last_code <= code;
      end
    end

  // power-down, frame type, calibration and the word: at frame starts, at power-down and on requests
  always_ff @(posedge frame_clk or negedge reset_n)
    if (!reset_n) begin
      sleep <= 1'b1;
      frame <= NORMAL;
      cal_word <= '0;
      cal_busy <= 1'b0;
      cal_fail <= 1'b0;
      tsg_en <= 1'b0;
      steps <= '0;
      repeats <= '0;
      nmc_sum <= '0;
    end else begin
      sleep <= pd_sync;
      if (load_request) cal_word <= cal_word_in;

      if (pd_sync) begin
        frame <= NORMAL;
        if (cal_busy) begin
          cal_busy <= 1'b0;
          cal_fail <= 1'b1;
          tsg_en <= 1'b0;
        end
      end else begin
        if (cal_request) begin
          cal_busy <= 1'b1;
          cal_fail <= 1'b0;
          tsg_en <= 1'b1;
          repeats <= '0;
          nmc_sum <= '0;
        end

        if (frame_start) begin
          frame <= frame_next;
          if (frame == PRESET) steps <= '0;
          if (frame == STEP) steps <= steps + 1'b1;
          if (frame == STEP && crossing && !cal_error) begin
            repeats <= repeats + 1'b1;
            nmc_sum <= sum_next;
          end
          if (cal_done) cal_word <= 4'(sum_rounded >> $clog2(REPEATS));
          if (cal_done || cal_error) begin
            cal_busy <= 1'b0;
            tsg_en <= 1'b0;
          end
          if (cal_error) cal_fail <= 1'b1;
        end
      end
    end

  // Decisions are taken at the falling edge. The comparator enable also
  // changes there, while clk is low, so cmp_clk cannot glitch.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) cmp_enable <= 1'b0;
    else cmp_enable <= !sleep && !pd_sync && cycle >= 4'd3 && cycle <= 4'd13;

  // each decision is written into its own bit, so that the result logic sees one bit change a cycle
  always_ff @(negedge code_clk or negedge reset_n)
    if (!reset_n) code <= '0;
    else if (!sleep && cycle >= 4'd4 && cycle <= 4'd14) code[4'd14 - cycle] <= cmp_p;

  assign cmp_clk = clk & cmp_enable;

  // analog drive, changed at both clock edges
  // The staircase pulse runs from rising edge to rising edge, a whole clock
  // period, so that the step does not follow the clock's duty cycle.
  function automatic drive_t rise_update(drive_t now, logic [3:0] at_cycle, frame_t kind);
    drive_t next = now;
    if (at_cycle == 4'd0) next.tsg_pulse = kind == STEP;
    if (at_cycle == 4'd1) next.tsg_pulse = 1'b0;
    if (at_cycle == 4'd2) next.top_rst = 1'b0;
    return next;
  endfunction

  function automatic drive_t fall_update(drive_t now, logic [3:0] at_cycle, frame_t kind, logic decision);
    drive_t next = now;
    logic [10:0] group = group_of(at_cycle);
    case (at_cycle)
      4'd15: begin
        next.pre = 1'b0;
        next.track = kind == NORMAL;
      end
      4'd3: begin
        next = IDLE;
        next.top_rst = now.top_rst;
      end
      4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13: begin
        next.up_p = (now.up_p & ~group) | (decision ? group : '0);
        next.down_bar_p = (now.down_bar_p | group) & (decision ? '1 : ~group);
        next.hold_bar_p = now.hold_bar_p | group;
        next.up_n = (now.up_n & ~group) | (decision ? '0 : group);
        next.down_bar_n = (now.down_bar_n | group) & (decision ? ~group : '1);
        next.hold_bar_n = now.hold_bar_n | group;
      end
      default: ;
    endcase
    return next;
  endfunction

  assign drive_rise = pd_sync ? IDLE
                    : frame_start ? frame_setup(frame_next)
                    : sleep ? drive
                    : rise_update(drive, cycle, frame);

  assign drive_fall = sleep ? drive : fall_update(drive, cycle, frame, cmp_p);

  // drive registers
  // The capacitor groups change together only at frame starts and power-down.
  // At falling edges each group changes at cycle 3 and at its own decision,
  // and the other lines at cycles 15 and 3.
  clock_gate drive_rise_gate (.clk, .enable(frame_start || park), .gated_clk(drive_rise_clk));
  clock_gate control_rise_gate (
    .clk, .enable(frame_start || park || (!sleep && cycle <= 4'd2)), .gated_clk(control_rise_clk)
  );
  clock_gate control_fall_gate (
    .clk, .enable(awake_next && (next_cycle == 4'd15 || next_cycle == 4'd3)), .gated_clk(control_fall_clk)
  );

  // IDLE as each register holds it: top_rst alone high, and down_bar high on both sides
  localparam logic [3:0] CONTROL_IDLE = 4'b0010;
  localparam logic [5:0] GROUP_IDLE = 6'b010010;

  logic [3:0] control_q;

  dual_edge_reg #(.WIDTH(4), .INIT(CONTROL_IDLE)) control_reg (
    .rise_clk(control_rise_clk), .fall_clk(control_fall_clk), .rst_n(reset_n),
    .rise_d({drive_rise.pre, drive_rise.track, drive_rise.top_rst, drive_rise.tsg_pulse}),
    .fall_d({drive_fall.pre, drive_fall.track, drive_fall.top_rst, drive_fall.tsg_pulse}),
    .q(control_q)
  );

  wire [10:0] up_p_q, down_bar_p_q, hold_bar_p_q, up_n_q, down_bar_n_q, hold_bar_n_q;

  // a group's bits in the drive word: up_p, down_bar_p, hold_bar_p, up_n, down_bar_n, hold_bar_n
  wire [$bits(drive_t)-1:0] rise_word = drive_rise;
  wire [$bits(drive_t)-1:0] fall_word = drive_fall;

  for (genvar index = 0; index < 11; index++) begin : groups
    // cycle whose decision switches the group; the bridge group only returns to idle at cycle 3
    localparam logic [3:0] DECISION = (index <= 5) ? 4'(9 - index) : (index >= 7) ? 4'(20 - index) : 4'd3;

    clock_gate fall_gate (
      .clk, .enable(awake_next && (next_cycle == 4'd3 || next_cycle == DECISION)), .gated_clk(drive_fall_clk[index])
    );

    dual_edge_reg #(.WIDTH(6), .INIT(GROUP_IDLE)) group_reg (
      .rise_clk(drive_rise_clk), .fall_clk(drive_fall_clk[index]), .rst_n(reset_n),
      .rise_d({rise_word[55 + index], rise_word[44 + index], rise_word[33 + index],
               rise_word[22 + index], rise_word[11 + index], rise_word[index]}),
      .fall_d({fall_word[55 + index], fall_word[44 + index], fall_word[33 + index],
               fall_word[22 + index], fall_word[11 + index], fall_word[index]}),
      .q({up_p_q[index], down_bar_p_q[index], hold_bar_p_q[index], up_n_q[index], down_bar_n_q[index], hold_bar_n_q[index]})
    );
  end

  assign drive = {control_q, up_p_q, down_bar_p_q, hold_bar_p_q, up_n_q, down_bar_n_q, hold_bar_n_q};

  assign pre = drive.pre;
  assign track = drive.track;
  assign top_rst = drive.top_rst;
  assign tsg_pulse = drive.tsg_pulse;
  assign up_p = drive.up_p;
  assign down_bar_p = drive.down_bar_p;
  assign hold_bar_p = drive.hold_bar_p;
  assign up_n = drive.up_n;
  assign down_bar_n = drive.down_bar_n;
  assign hold_bar_n = drive.hold_bar_n;

endmodule
