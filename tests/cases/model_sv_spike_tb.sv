// ------------------------------------------------------------------------------
// model_sv_spike_tb.sv  ring under a short vctrl spike
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"
`include "cueva_parts.svh"

module model_sv_spike_tb;

  real        vctrl = `RUN_VCTRL_V;
  logic [4:0] band  = `RUN_BAND;
  logic       clk;
  integer     k;
  real        offset;

  `CUEVA_OSC(osc, vctrl, band, clk)

  `include "cueva_log.svh"

  initial #(`RUN_STOP_S) log_end();

  always @(posedge clk) log_value("clk", $realtime);

  // Shape 0 is a rectangle of HEIGHT_V. Shape 1 is a triangle peaking at
  // twice that, held in 20 steps at its midpoint values, so both have the
  // area HEIGHT_V * WIDTH_S.
  initial begin
    #(`RUN_START_S);
    if (`RUN_SHAPE == 0) begin
      vctrl = `RUN_VCTRL_V + `RUN_HEIGHT_V;
      #(`RUN_WIDTH_S);
    end else begin
      for (k = 0; k < 20; k = k + 1) begin
        offset = (k + 0.5) / 10.0 - 1.0;
        vctrl  = `RUN_VCTRL_V + 2.0 * `RUN_HEIGHT_V * (1.0 - (offset < 0.0 ? -offset : offset));
        #(`RUN_WIDTH_S / 20.0);
      end
    end
    vctrl = `RUN_VCTRL_V;
  end

endmodule
