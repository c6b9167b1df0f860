// ------------------------------------------------------------------------------
// cueva_pfd.sv  tri-state phase-frequency detector model
// ------------------------------------------------------------------------------
`timescale 1s/1fs

module cueva_pfd #(
  parameter real RESET_S
) (
  input  logic   refclk,
  input  logic   fb,
  input  logic   en,
  output logic   up,
  output logic   dn
);

  logic both;
  logic delayed;
  logic clear;

  // reset path
  // delayed follows both through an inertial delay, so en falling within
  // RESET_S of both rising cancels the pending reset. clear drops together
  // with both rather than RESET_S later, and no edge is lost after a reset.
  assign            both    = up & dn;
  assign #(RESET_S) delayed = both;
  assign            clear   = delayed & both;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge refclk or posedge clear or negedge en)
    if (clear || !en) up <= 1'b0;
    else              up <= 1'b1;

  always @(posedge fb or posedge clear or negedge en)
    if (clear || !en) dn <= 1'b0;
    else              dn <= 1'b1;

endmodule
