// ------------------------------------------------------------------------------
// model_sv_pfd_tb.sv  PFD pulses for a fixed feedback offset
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"
`include "cueva_parts.svh"

module model_sv_pfd_tb;

  logic   refclk = 1'b0;
  logic   fb     = 1'b0;
  logic   en     = `RUN_EN;
  logic   up;
  logic   dn;

  `CUEVA_PFD(pfd, refclk, fb, en, up, dn)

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

  always @(posedge refclk) log_value("ref", $realtime);
  always @(posedge up)     log_value("up_rise", $realtime);
  always @(negedge up)     log_value("up_fall", $realtime);
  always @(posedge dn)     log_value("dn_rise", $realtime);
  always @(negedge dn)     log_value("dn_fall", $realtime);

endmodule
