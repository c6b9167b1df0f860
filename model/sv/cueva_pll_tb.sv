// ------------------------------------------------------------------------------
// cueva_pll_tb.sv  closed-loop phase step from presets
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"
`include "cueva_parts.svh"

module cueva_pll_tb;

  logic       refclk = 1'b0;
  logic       en     = 1'b1;
  logic [4:0] t      = `RUN_CODE;
  logic       cal    = 1'b0;
  logic [1:0] lvl    = 2'b00;
  logic [4:0] b      = `RUN_BAND;
  logic [3:0] p      = `RUN_P;
  logic       s      = `RUN_S;
  logic       fb;

  /* verilator lint_off PINCONNECTEMPTY */
  cueva_pll #(
    .START_V   (`RUN_START_V),
    .WINDOW_S  (`RUN_WINDOW_S)
  ) dut (
    .refclk    (refclk),
    .en        (en),
    .t         (t),
    .cal       (cal),
    .lvl       (lvl),
    .b         (b),
    .p         (p),
    .s         (s),
    .open      (1'b0),
    .clk       (),
    .clk_valid (),
    .win       (),
    .late      (),
    .fb        (fb),
    .vctrl     ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // edge log
  `include "cueva_log.svh"

  always @(posedge refclk) log_value("ref", $realtime);
  always @(posedge fb)     log_value("fb", $realtime);

  // reference, step_s after the first feedback edge
  initial begin
    @(posedge fb);
    #(`RUN_STEP_S);
    `CUEVA_REFERENCE(refclk)
  end

  initial #(`RUN_STOP_S) log_end();

endmodule
