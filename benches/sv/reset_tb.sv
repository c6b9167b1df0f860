// ------------------------------------------------------------------------------
// reset_tb.sv  unknown outputs and states of cueva_ctrl from reset
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

// ------------------------------------------------------------------------------
// Behavioural feedback
// ------------------------------------------------------------------------------
// Feedback at (1.31 - 0.02 b) of the reference at 0.5 vdd, 0.75 of that at
// 0.3 vdd and 1.25 at 0.7 vdd, so the search ends on band 15 or 16 and the
// gain counts (about 96 and 160) pass the margin check. After release it runs OFFSET off
// the reference, or with FOLLOW it rises SKEW_NS after every reference edge but
// those at which skip is high.
module reset_ring #(
  parameter real REF_NS  = 4.0,
  parameter real OFFSET  = 0.0,
  parameter bit  FOLLOW  = 1'b0,
  parameter real SKEW_NS = 0.1
) (
  input  logic       refclk,
  input  logic       en,
  input  logic [1:0] lvl,
  input  logic [4:0] b,
  input  logic       skip,
  output logic       fb
);

  function automatic real rate(input logic released, input logic [1:0] level, input logic [4:0] band);
    real gain;
    if (^{released, level, band} === 1'bx) return 1.0;
    if (released) return 1.0 + OFFSET;
    case (level)
      2'b01:   gain = 0.75;
      2'b10:   gain = 1.25;
      default: gain = 1.0;
    endcase
    return (1.31 - 0.02 * band) * gain;
  endfunction

  initial fb = 1'b0;

  always begin
    if (FOLLOW && en === 1'b1) begin
      @(posedge refclk);
      if (skip !== 1'b1) begin
        #(SKEW_NS) fb = 1'b1;
        #(REF_NS / 2.0) fb = 1'b0;
      end
    end else begin
      #(REF_NS / rate(en, lvl, b) / 2.0) fb = ~fb;
    end
  end

endmodule

// ------------------------------------------------------------------------------
// Behavioural PFD window and output gate
// ------------------------------------------------------------------------------
// win tells, a third of a period after each reference edge, whether the last
// feedback edge lies within WINDOW_NS of it, and late whether it came after.
// valid follows open and win as the gate's latch would with the ring running.
module reset_window #(
  parameter real REF_NS    = 4.0,
  parameter real WINDOW_NS = 0.11
) (
  input  logic refclk,
  input  logic fb,
  input  logic en,
  input  logic open,
  output logic win,
  output logic late,
  output logic valid
);

  realtime reference = 0.0;
  realtime feedback  = -1.0e6;

  initial begin
    win  = 1'b0;
    late = 1'b0;
  end

  always @(posedge fb) feedback = $realtime;

  always @(posedge refclk) begin
    reference = $realtime;
    #(REF_NS / 3.0);
    win  = en === 1'b1 && feedback - reference < WINDOW_NS && reference - feedback < WINDOW_NS;
    late = feedback > reference;
  end

  assign valid = open === 1'b1 && win;

endmodule

// ------------------------------------------------------------------------------
// Testbench
// ------------------------------------------------------------------------------
module reset_tb;

  localparam real REF_NS   = 4.0;
  localparam real OFFSET   = 0.01;
  localparam int  HELD     = 50;          // reference cycles in reset
  localparam int  LIMIT    = 12000;       // reference cycles after release
  localparam int  AFTER    = 100;         // reference cycles after the last copy settles

  logic        refclk   = 1'b0;
  logic        rst_n    = 1'b1;
  logic        psel     = 1'b0;
  logic        penable  = 1'b0;
  logic        pwrite   = 1'b0;
  logic [7:0]  paddr    = 8'h00;
  logic [31:0] pwdata   = 32'h0;
  logic        checking = 1'b0;
  logic        skip     = 1'b0;
  logic        offset_fb;
  logic        aligned_fb;

  // Three copies: feedback 1% off after release (ends in FAIL), feedback on
  // the reference after release (ends in LOCKED, loses one edge, and locks
  // again), and feedback held at 0, whose feedback domain is defined by the
  // asynchronous reset alone.
  `define CUEVA_OUTPUTS(prefix) \
    logic [31:0] prefix``_prdata; \
    logic        prefix``_pready; \
    logic        prefix``_pslverr; \
    logic        prefix``_en; \
    logic        prefix``_cal; \
    logic [1:0]  prefix``_lvl; \
    logic [4:0]  prefix``_b; \
    logic [4:0]  prefix``_t; \
    logic [3:0]  prefix``_p; \
    logic        prefix``_s; \
    logic        prefix``_locked; \
    logic        prefix``_fail; \
    logic        prefix``_open; \
    logic        prefix``_pd; \
    logic        prefix``_win; \
    logic        prefix``_late; \
    logic        prefix``_valid;

  `CUEVA_OUTPUTS(offset)
  `CUEVA_OUTPUTS(aligned)
  `CUEVA_OUTPUTS(still)

  `define CUEVA_DUT(prefix, feedback) \
    cueva_ctrl prefix ( \
      .refclk  (refclk),           .fb      (feedback), \
      .rst_n   (rst_n),            .psel    (psel), \
      .win     (prefix``_win),     .late    (prefix``_late), \
      .clk_valid (prefix``_valid), .open    (prefix``_open), \
      .pd      (prefix``_pd), \
      .penable (penable),          .pwrite  (pwrite), \
      .paddr   (paddr),            .pwdata  (pwdata), \
      .prdata  (prefix``_prdata),  .pready  (prefix``_pready), \
      .pslverr (prefix``_pslverr), .en      (prefix``_en), \
      .cal     (prefix``_cal),     .lvl     (prefix``_lvl), \
      .b       (prefix``_b),       .t       (prefix``_t), \
      .p       (prefix``_p),       .s       (prefix``_s), \
      .locked  (prefix``_locked),  .fail    (prefix``_fail));

  `CUEVA_DUT(offset, offset_fb)
  `CUEVA_DUT(aligned, aligned_fb)
  `CUEVA_DUT(still, 1'b0)

  reset_ring #(.REF_NS(REF_NS), .OFFSET(OFFSET)) offset_ring (
    .refclk (refclk), .en (offset_en), .lvl (offset_lvl), .b (offset_b), .skip (1'b0), .fb (offset_fb));

  reset_ring #(.REF_NS(REF_NS), .FOLLOW(1'b1)) aligned_ring (
    .refclk (refclk), .en (aligned_en), .lvl (aligned_lvl), .b (aligned_b), .skip (skip), .fb (aligned_fb));

  reset_window #(.REF_NS(REF_NS)) offset_pfd (
    .refclk (refclk), .fb (offset_fb), .en (offset_en), .open (offset_open),
    .win (offset_win), .late (offset_late), .valid (offset_valid));

  reset_window #(.REF_NS(REF_NS)) aligned_pfd (
    .refclk (refclk), .fb (aligned_fb), .en (aligned_en), .open (aligned_open),
    .win (aligned_win), .late (aligned_late), .valid (aligned_valid));

  reset_window #(.REF_NS(REF_NS)) still_pfd (
    .refclk (refclk), .fb (1'b0), .en (still_en), .open (still_open),
    .win (still_win), .late (still_late), .valid (still_valid));

  // reference
  always #(REF_NS / 2) refclk = ~refclk;

  // unknown bits, sticky over every check
  function automatic logic [31:0] unknown_bits(input logic [31:0] value);
    logic [31:0] found;
    for (int index = 0; index < 32; index++)
      found[index] = value[index] === 1'bx || value[index] === 1'bz;
    return found;
  endfunction

  // Each output is checked at every change and when checking starts, so no
  // value it takes goes unchecked, whatever its length.
  `define WATCH(signal) \
    logic [31:0] signal``_unknown = '0; \
    always @(signal or posedge checking) \
      if (checking) begin \
        signal``_unknown |= unknown_bits(32'(signal)); \
        samples++; \
      end

  `define WATCH_ALL(prefix) \
    `WATCH(prefix``_prdata) `WATCH(prefix``_pready) `WATCH(prefix``_pslverr) `WATCH(prefix``_en) \
    `WATCH(prefix``_cal) `WATCH(prefix``_lvl) `WATCH(prefix``_b) `WATCH(prefix``_t) \
    `WATCH(prefix``_p) `WATCH(prefix``_s) `WATCH(prefix``_locked) `WATCH(prefix``_fail) \
    `WATCH(prefix``_open) `WATCH(prefix``_pd)

  int samples = 0;

  `WATCH_ALL(offset)
  `WATCH_ALL(aligned)
  `WATCH_ALL(still)

  // sequencer states reached, from the state field of STATUS
  `define STATES(prefix) \
    logic [7:0] prefix``_states = '0; \
    always @(posedge refclk) \
      if (checking && ^prefix.state !== 1'bx && prefix.state <= 4'd7) prefix``_states[prefix.state] = 1'b1;

  // Gate, band and power-down rules, checked at every reference edge from
  // reset on: the slowest band (31) in reset and in every first preset, open
  // only while the state is LOCKED or was at the edge before, since open is a
  // flop, and en, cal and open low while pd is set.
  `define GATE(prefix) \
    int         prefix``_gate_errors = 0; \
    logic [3:0] prefix``_before      = 4'd0; \
    always @(posedge refclk) \
      if (checking) begin \
        if ((rst_n !== 1'b1 || prefix.state === 4'd0) && prefix``_b !== 5'd31) prefix``_gate_errors++; \
        if (prefix``_open !== 1'b0 && prefix.state !== 4'd5 && prefix``_before !== 4'd5) prefix``_gate_errors++; \
        if (prefix``_pd !== 1'b0 && {prefix``_en, prefix``_cal, prefix``_open} !== 3'b000) prefix``_gate_errors++; \
        prefix``_before = prefix.state; \
      end

  `GATE(offset)
  `GATE(aligned)
  `GATE(still)

  `STATES(offset)
  `STATES(aligned)
  `STATES(still)

  // APB transfers
  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data);
    @(posedge refclk);
    psel   <= 1'b1;
    pwrite <= write;
    paddr  <= address;
    pwdata <= data;
    @(posedge refclk);
    penable <= 1'b1;
    @(posedge refclk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  // sequence
  string names [8] = '{"PRESET", "SEARCH", "GAIN", "RELEASE", "ACQUISITION", "LOCKED", "FAIL", "REACQUISITION"};
  int    log_file;
  int    cycles;

  initial begin
    // reset asserted after time 0, so that every flop sees the falling edge
    #1.3 rst_n = 1'b0;
    #0.5 checking = 1'b1;
    repeat (HELD) @(posedge refclk);

    // release between clock edges, refused RATIO and OVERRIDE writes, then
    // power-down for 50 cycles, which starts calibration again
    #1.1 rst_n = 1'b1;
    repeat (200) @(posedge refclk);
    apb(1'b0, 8'h08, 32'h0);
    apb(1'b1, 8'h00, 32'h0000_0004);
    apb(1'b1, 8'h04, 32'h0000_2000);
    apb(1'b1, 8'h18, 32'h0000_0001);
    repeat (50) @(posedge refclk);
    apb(1'b0, 8'h18, 32'h0);
    apb(1'b1, 8'h18, 32'h0000_0000);

    // on until every copy has settled, the aligned copy losing one feedback
    // edge after 100 cycles of lock and locking again
    cycles = 0;
    while (cycles < LIMIT && aligned_locked !== 1'b1) begin
      @(posedge refclk);
      cycles++;
    end
    repeat (100) @(posedge refclk);
    @(negedge refclk) skip = 1'b1;
    @(negedge refclk) skip = 1'b0;
    while (cycles < LIMIT && aligned_locked !== 1'b0) begin
      @(posedge refclk);
      cycles++;
    end
    while (cycles < LIMIT && !(offset_fail === 1'b1 && still_fail === 1'b1 && aligned_locked === 1'b1)) begin
      @(posedge refclk);
      cycles++;
    end
    repeat (AFTER) @(posedge refclk);

    checking = 1'b0;
    log_file = $fopen("reset.log", "w");
    `define REPORT(copy, name) \
      $fdisplay(log_file, "output %0s.%0s %0d %0d", `"copy`", `"name`", $bits(copy``_``name), \
                $countones(copy``_``name``_unknown));
    `define REPORT_ALL(copy) \
      `REPORT(copy, prdata) `REPORT(copy, pready) `REPORT(copy, pslverr) `REPORT(copy, en) \
      `REPORT(copy, cal) `REPORT(copy, lvl) `REPORT(copy, b) `REPORT(copy, t) \
      `REPORT(copy, p) `REPORT(copy, s) `REPORT(copy, locked) `REPORT(copy, fail) \
      `REPORT(copy, open) `REPORT(copy, pd) \
      $fdisplay(log_file, "gate %0s %0d", `"copy`", copy``_gate_errors);
    `define STATE_REPORT(copy) \
      foreach (names[index]) \
        $fdisplay(log_file, "state %0s.%0s %0d", `"copy`", names[index], copy``_states[index]);
    `REPORT_ALL(offset)
    `REPORT_ALL(aligned)
    `REPORT_ALL(still)
    `STATE_REPORT(offset)
    `STATE_REPORT(aligned)
    `STATE_REPORT(still)
    $fdisplay(log_file, "end %0d", samples);
    $fclose(log_file);
    $finish;
  end

endmodule
