// ------------------------------------------------------------------------------
// cueva_osc.sv  phase-integrating ring oscillator model
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"

module cueva_osc #(
  parameter real              VDD,
  parameter real              TICK_S,
  parameter real              FLOOR_HZ,
  parameter integer           TERMS      = `CUEVA_FIT_TERMS,
  parameter logic [32*TERMS*64-1:0] FIT  // coefficient j of band k in word TERMS * k + j
) (
  input  real                 vctrl,
  input  logic [4:0]          band,
  output logic                clk
);

  real        c [0:TERMS-1];
  real        own_fit [0:32*TERMS-1];

  // Values read at every tick sit in one real array, because Icarus reads a
  // real variable through VPI but an array word directly, at about a quarter
  // of the cost.
  localparam int AREA        = 0;   // vctrl integral since the last tick
  localparam int HELD        = 1;
  localparam int MARK        = 2;
  localparam int PHASE       = 3;   // cycles, clk high below 0.5
  localparam int LATER       = 4;   // hook[LATER_SHARE] at the last fit
  localparam int START       = 5;
  localparam int STOP        = 6;
  localparam int BOUNDARY    = 7;
  localparam int WHOLE       = 8;
  localparam int F           = 9;
  localparam int X           = 10;
  localparam int NOW         = 11;
  localparam int CLOCK       = 12;  // femtoseconds at the last tick
  localparam int REFIT       = 13;  // 1 once band has moved since the last fit
  real        r [0:13];

  `include "tick_clock.svh"

  // testbench hooks
  // A testbench may scale the frequency by hook[DRIFT], or load a second fit
  // into later_fit and move hook[LATER_SHARE] from 0 to 1 to blend the ring
  // over to it (a ring at another temperature after calibration). The model
  // leaves both alone. They sit in an array for the same reason as r.
  localparam int DRIFT       = 0;
  localparam int LATER_SHARE = 1;
  real                        hook [0:1];
  logic [32*TERMS*64-1:0]     later_fit;

  initial begin
    if (TERMS != 6) $fatal(1, "cueva_osc evaluates fits of exactly 6 terms, not %0d", TERMS);
    hook[DRIFT]       = 1.0;
    hook[LATER_SHARE] = 0.0;
    later_fit = FIT;

    // The fit is unpacked once from the variable, because Icarus builds a
    // parameter this wide afresh at every use.
    for (int k = 0; k < 32 * TERMS; k++)
      own_fit[k] = $bitstoreal(later_fit[k * 64 +: 64]);
  end

  function automatic real coefficient(input logic [4:0] code, input integer order);
    real own;
    own = own_fit[TERMS * code + order];
    if (hook[LATER_SHARE] == 0.0) return own;
    return (1.0 - hook[LATER_SHARE]) * own
           + hook[LATER_SHARE] * $bitstoreal(later_fit[(TERMS * code + order) * 64 +: 64]);
  endfunction

  // vctrl area
  // vctrl is read again after #0, because a value set at time 0 by a
  // declaration or another initial block can come before the always block
  // below waits on it.
  initial begin
    r[AREA] = 0.0;
    r[MARK] = 0.0;
    r[HELD] = vctrl;
    #0 r[HELD] = vctrl;
  end

  always @(vctrl) begin
    r[NOW]  = $realtime;
    r[AREA] = r[AREA] + r[HELD] * (r[NOW] - r[MARK]);
    r[MARK] = r[NOW];
    r[HELD] = vctrl;
  end

  // phase integration
  // Each tick runs at the frequency of the mean vctrl over the tick before
  // it. A step inside a tick then counts by its area, and the order of events
  // that share a time step can't change the result.
  initial begin
    clk      = 1'b0;
    r[PHASE] = 0.5;
    r[LATER] = -1.0;
    r[CLOCK] = 0.0;
    r[REFIT] = 1.0;
  end

  // The codes move on reference edges, after the tick of the same time step,
  // so a flag set here is seen at the next tick, as a compare there would be.
  always @(band) r[REFIT] = 1.0;

  always begin : integrate
    logic rising;

    #(TICK_S);
    r[CLOCK] = r[CLOCK] + TICK_FS;
    r[NOW]   = r[CLOCK] / 1.0e15;
    r[AREA]  = r[AREA] + r[HELD] * (r[NOW] - r[MARK]);
    r[MARK]  = r[NOW];
    if (r[REFIT] != 0.0 || hook[LATER_SHARE] != r[LATER]) begin
      r[REFIT] = 0.0;
      r[LATER] = hook[LATER_SHARE];
      for (int k = 0; k < TERMS; k++)
        c[k] = coefficient(band, k);
    end

    // frequency of the mean vctrl, the fit in Horner form
    r[X] = r[AREA] / TICK_S;
    r[X] = (r[X] < 0.0 ? 0.0 : r[X] > VDD ? VDD : r[X]) / VDD - 0.5;
    r[F] = (((((c[5] * r[X] + c[4]) * r[X] + c[3]) * r[X] + c[2]) * r[X] + c[1]) * r[X] + c[0]) * hook[DRIFT];
    if (r[F] < FLOOR_HZ) r[F] = FLOOR_HZ;
    r[AREA] = 0.0;

    // edges inside the coming tick
    // The phase stays in [0, 1), so the first half-cycle boundary and the
    // whole cycles passed are found without $floor, which is a system call.
    r[START] = r[PHASE];
    r[STOP]  = r[PHASE] + r[F] * TICK_S;
    if (r[START] < 0.5) begin
      r[BOUNDARY] = 0.5;
      rising      = 1'b0;
    end else begin
      r[BOUNDARY] = 1.0;
      rising      = 1'b1;
    end
    r[WHOLE] = 0.0;
    while (r[BOUNDARY] <= r[STOP]) begin
      clk <= #((r[BOUNDARY] - r[START]) / r[F]) rising;
      if (rising) r[WHOLE] = r[BOUNDARY];
      r[BOUNDARY] = r[BOUNDARY] + 0.5;
      rising      = ~rising;
    end
    r[PHASE] = r[STOP] - r[WHOLE];
  end

endmodule
