// ------------------------------------------------------------------------------
// cueva_pfd.sv  tri-state PFD model with its lock window
// ------------------------------------------------------------------------------
`timescale 1s/1fs

module cueva_pfd #(
  parameter real RESET_S,
  parameter real WINDOW_S
) (
  input  logic   refclk,
  input  logic   fb,
  input  logic   en,
  output logic   up,
  output logic   dn,
  output logic   win,
  output logic   late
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

  // ------------------------------------------------------------------------------
  // Window
  // ------------------------------------------------------------------------------
  // A pair opens on the first of up and dn and closes on the second. win rises
  // when the two edges of a pair lie less than WINDOW_S apart, and falls
  // WINDOW_S after the first edge of a pair whose second has not come, with no
  // clock. late is set when fb's edge came after refclk's. difference is the
  // last closed pair's fb edge less its refclk edge, for the testbench.
  integer  pairs;
  integer  expired;
  logic    pending;
  logic    ref_first;
  realtime opened;
  real     difference;

  initial begin
    win        = 1'b0;
    late       = 1'b0;
    pairs      = 0;
    expired    = -1;
    pending    = 1'b0;
    ref_first  = 1'b0;
    opened     = 0.0;
    difference = 0.0;
  end

  // Edges that set up and dn in the same time step wake this block once.
  always @(posedge up or posedge dn) begin
    if (!pending && up && dn) begin
      difference = 0.0;
      win        = 1'b1;
      late       = 1'b0;
    end else if (!pending) begin
      pending   = 1'b1;
      ref_first = up;
      opened    = $realtime;
      pairs     = pairs + 1;
      expired  <= #(WINDOW_S) pairs;
    end else if (up && dn) begin
      pending    = 1'b0;
      difference = ref_first ? $realtime - opened : opened - $realtime;
      win        = $realtime - opened < WINDOW_S;
      late       = ref_first;
    end
  end

  always @(expired)
    if (pending && expired == pairs) begin
      win  = 1'b0;
      late = ref_first;
    end

  always @(negedge en) begin
    pending = 1'b0;
    win     = 1'b0;
  end

endmodule
