// ------------------------------------------------------------------------------
// cueva_pll.sv  CUEVA loop model with the chip's code ports
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "cueva_parts.svh"

// ref is a keyword in SystemVerilog, so the reference pin is refclk here.
module cueva_pll #(
  parameter real     START_V,      // vctrl and the R-C1 node at time 0
  parameter real     WINDOW_S      // PFD lock window
) (
  input  logic       refclk,
  input  logic       en,
  input  logic [4:0] t,
  input  logic       cal,
  input  logic [1:0] lvl,
  input  logic [4:0] b,
  input  logic [3:0] p,
  input  logic       s,
  input  logic       open,
  output logic       clk,
  output logic       clk_valid,
  output logic       win,
  output logic       late,
  output logic       fb,
  output real        vctrl
);

  logic clkr;
  logic fb_div;
  logic pfd_ref;
  logic up;
  logic dn;

  // testbench hooks
  // A testbench may add or mask edges at the PFD's reference input, and on
  // the feedback line that the PFD and the logic share, or drive that line
  // from a source of its own. The model leaves them alone.
  logic ref_extra = 1'b0;
  logic ref_mask  = 1'b0;
  logic fb_extra  = 1'b0;
  logic fb_mask   = 1'b0;
  logic fb_free   = 1'b0;
  logic fb_source = 1'b0;

  assign pfd_ref = (refclk & ~ref_mask) | ref_extra;
  assign fb      = fb_free ? fb_source : (fb_div & ~fb_mask) | fb_extra;

  `CUEVA_PFD(pfd, pfd_ref, fb, en, up, dn, win, late, WINDOW_S)
  `CUEVA_PUMP_FILTER(pump_filter, START_V, up, dn, t, cal, lvl, vctrl)
  `CUEVA_OSC(osc, vctrl, b, clkr)
  `CUEVA_DIV(div, clkr, p, s, fb_div)

  // spine through the output gate, the prescaler on the ungated clock
  cueva_gate gate (
    .clk   (clkr),
    .open  (open),
    .win   (win),
    .clkg  (clk),
    .valid (clk_valid)
  );

  cueva_spine spine (
    .clk   (clk)
  );

endmodule
