// ------------------------------------------------------------------------------
// model_sv_div_tb.sv  free-running ring into the feedback divider
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"
`include "cueva_parts.svh"

module model_sv_div_tb;

  real        vctrl = `RUN_VCTRL_V;
  logic [4:0] band  = `RUN_BAND;
  logic [3:0] p     = `RUN_P;
  logic       s     = `RUN_S;
  logic       clk;
  logic       fb;

  `CUEVA_OSC(osc, vctrl, band, clk)
  `CUEVA_DIV(div, clk, p, s, fb)

  `include "cueva_log.svh"

  initial #(`RUN_STOP_S) log_end();

  always @(posedge clk) log_value("clk", $realtime);
  always @(posedge fb)  log_value("fb", $realtime);

endmodule
