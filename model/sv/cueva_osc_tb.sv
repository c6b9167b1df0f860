// ------------------------------------------------------------------------------
// cueva_osc_tb.sv  free-running ring at a fixed vctrl
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"
`include "cueva_parts.svh"

module cueva_osc_tb;

  real        vctrl = `RUN_VCTRL_V;
  logic [4:0] band  = `RUN_BAND;
  logic       clk;

  `CUEVA_OSC(osc, vctrl, band, clk)

  `include "cueva_log.svh"

  initial #(`RUN_STOP_S) log_end();

  always @(posedge clk) log_value("clk", $realtime);

endmodule
