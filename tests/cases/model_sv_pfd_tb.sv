// ------------------------------------------------------------------------------
// model_sv_pfd_tb.sv  PFD pulses and window for a fixed feedback offset
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"
`include "cueva_parts.svh"

module model_sv_pfd_tb;

  logic   refclk = 1'b0;
  logic   fb     = 1'b0;
  logic   en     = `RUN_EN;
  logic   mask   = 1'b0;
  logic   line;
  logic   up;
  logic   dn;
  logic   win;
  logic   late;
  integer pulses = 0;

  assign line = fb & ~mask;

  `CUEVA_PFD(pfd, refclk, line, en, up, dn, win, late, `RUN_WINDOW_S)

  `include "cueva_log.svh"

  initial #(`RUN_STOP_S) log_end();

  // feedback OFFSET_S after the reference, negative for early
  initial begin
    #(`RUN_FIRST_S);
    `CUEVA_REFERENCE(refclk)
  end

  initial begin
    #(`RUN_FIRST_S + `RUN_OFFSET_S);
    `CUEVA_REFERENCE(fb)
  end

  // feedback pulse SKIP (the first is 0) masked, none when SKIP is 0
  always @(negedge fb) begin
    pulses = pulses + 1;
    mask   = pulses == `RUN_SKIP;
  end

  always @(posedge refclk) log_value("ref", $realtime);
  always @(posedge up)     log_value("up_rise", $realtime);
  always @(negedge up)     log_value("up_fall", $realtime);
  always @(posedge dn)     log_value("dn_rise", $realtime);
  always @(negedge dn)     log_value("dn_fall", $realtime);
  always @(posedge win)    log_value("win_rise", $realtime);
  always @(negedge win)    log_value("win_fall", $realtime);

  // window and sign half a period after each reference edge
  always @(negedge refclk) begin
    log_value("win_at", win);
    log_value("late_at", late);
  end

endmodule
