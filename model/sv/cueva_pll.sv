// ------------------------------------------------------------------------------
// cueva_pll.sv  CUEVA loop model with the chip's code ports
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "cueva_parts.svh"

// ref is a keyword in SystemVerilog, so the reference pin is refclk here.
module cueva_pll #(
  parameter real     START_V       // vctrl and the R-C1 node at time 0
) (
  input  logic       refclk,
  input  logic       en,
  input  logic [4:0] t,
  input  logic       cal,
  input  logic [1:0] lvl,
  input  logic [4:0] b,
  input  logic [3:0] p,
  input  logic       s,
  output logic       clk,
  output logic       fb,
  output real        vctrl
);

  logic up;
  logic dn;

  `CUEVA_PFD(pfd, refclk, fb, en, up, dn)
  `CUEVA_PUMP_FILTER(pump_filter, START_V, up, dn, t, cal, lvl, vctrl)
  `CUEVA_OSC(osc, vctrl, b, clk)
  `CUEVA_DIV(div, clk, p, s, fb)

endmodule
