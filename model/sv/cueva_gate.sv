// ------------------------------------------------------------------------------
// cueva_gate.sv  latch-based output clock gate model
// ------------------------------------------------------------------------------
`timescale 1s/1fs

module cueva_gate (
  input  logic clk,
  input  logic open,
  input  logic win,
  output logic clkg,
  output logic valid
);

  // The enable is taken through a latch that is transparent while clk is
  // low, so clkg only ever passes whole high phases of clk.
  initial valid = 1'b0;

  always @(clk or open or win)
    if (clk === 1'b0) valid = open === 1'b1 && win === 1'b1;

  assign clkg = clk & valid;

endmodule
