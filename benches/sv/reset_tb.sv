// ------------------------------------------------------------------------------
// reset_tb.sv  unknown output bits of cueva_ctrl through reset
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_tb;

  localparam real REF_NS   = 4.0;
  localparam real FB_NS    = 3.7;         // unrelated to the reference
  localparam int  HELD     = 50;          // reference cycles in reset
  localparam int  RUN      = 400;         // reference cycles after release
  localparam real CHECK_NS = 0.5;

  logic        refclk   = 1'b0;
  logic        fb       = 1'b0;
  logic        rst_n    = 1'b1;
  logic        psel     = 1'b0;
  logic        penable  = 1'b0;
  logic        pwrite   = 1'b0;
  logic [7:0]  paddr    = 8'h00;
  logic [31:0] pwdata   = 32'h0;
  logic        checking = 1'b0;

  // Two copies: one with the feedback clock running, one with it held at 0,
  // whose feedback domain is defined by the asynchronous reset alone.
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
    logic        prefix``_fail;

  `CUEVA_OUTPUTS(running)
  `CUEVA_OUTPUTS(still)

  `define CUEVA_DUT(prefix, feedback) \
    cueva_ctrl prefix ( \
      .refclk  (refclk),           .fb      (feedback), \
      .rst_n   (rst_n),            .psel    (psel), \
      .penable (penable),          .pwrite  (pwrite), \
      .paddr   (paddr),            .pwdata  (pwdata), \
      .prdata  (prefix``_prdata),  .pready  (prefix``_pready), \
      .pslverr (prefix``_pslverr), .en      (prefix``_en), \
      .cal     (prefix``_cal),     .lvl     (prefix``_lvl), \
      .b       (prefix``_b),       .t       (prefix``_t), \
      .p       (prefix``_p),       .s       (prefix``_s), \
      .locked  (prefix``_locked),  .fail    (prefix``_fail));

  `CUEVA_DUT(running, fb)
  `CUEVA_DUT(still, 1'b0)

  // clocks
  always #(REF_NS / 2) refclk = ~refclk;
  always #(FB_NS / 2)  fb     = ~fb;

  // unknown bits, sticky over every check
  function automatic logic [31:0] unknown_bits(input logic [31:0] value);
    logic [31:0] found;
    for (int index = 0; index < 32; index++)
      found[index] = value[index] === 1'bx || value[index] === 1'bz;
    return found;
  endfunction

  `define WATCH(signal) \
    logic [31:0] signal``_unknown = '0; \
    always #(CHECK_NS) if (checking) signal``_unknown |= unknown_bits(32'(signal));

  `define WATCH_ALL(prefix) \
    `WATCH(prefix``_prdata) `WATCH(prefix``_pready) `WATCH(prefix``_pslverr) `WATCH(prefix``_en) \
    `WATCH(prefix``_cal) `WATCH(prefix``_lvl) `WATCH(prefix``_b) `WATCH(prefix``_t) \
    `WATCH(prefix``_p) `WATCH(prefix``_s) `WATCH(prefix``_locked) `WATCH(prefix``_fail)

  `WATCH_ALL(running)
  `WATCH_ALL(still)

  int samples = 0;

  always #(CHECK_NS) if (checking) samples++;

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
  int log_file;

  initial begin
    // reset asserted after time 0, so that every flop sees the falling edge
    #1.3 rst_n = 1'b0;
    #(CHECK_NS) checking = 1'b1;
    repeat (HELD) @(posedge refclk);

    // release between clock edges, then the sequence runs
    #1.1 rst_n = 1'b1;
    repeat (RUN / 2) @(posedge refclk);
    apb(1'b0, 8'h08, 32'h0);
    apb(1'b1, 8'h00, 32'h0000_0004);
    repeat (RUN / 2) @(posedge refclk);

    checking = 1'b0;
    log_file = $fopen("reset.log", "w");
    `define REPORT(copy, name) \
      $fdisplay(log_file, "output %0s.%0s %0d %0d", `"copy`", `"name`", $bits(copy``_``name), \
                $countones(copy``_``name``_unknown));
    `define REPORT_ALL(copy) \
      `REPORT(copy, prdata) `REPORT(copy, pready) `REPORT(copy, pslverr) `REPORT(copy, en) \
      `REPORT(copy, cal) `REPORT(copy, lvl) `REPORT(copy, b) `REPORT(copy, t) \
      `REPORT(copy, p) `REPORT(copy, s) `REPORT(copy, locked) `REPORT(copy, fail)
    `REPORT_ALL(running)
    `REPORT_ALL(still)
    $fdisplay(log_file, "end %0d", samples);
    $fclose(log_file);
    $finish;
  end

endmodule
