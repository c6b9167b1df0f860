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

  real        phase;          // cycles, clk high below 0.5
  real        area;           // vctrl integral since the last tick
  real        held;
  realtime    mark;
  logic [4:0] fit_band;
  real        fit_later;
  real        c [0:TERMS-1];

  // testbench hooks
  // A testbench may scale the frequency by drift, or load a second fit into
  // later_fit and move later from 0 to 1 to blend the ring over to it (a ring
  // at another temperature after calibration). The model leaves both alone.
  real                        drift;
  real                        later;
  logic [32*TERMS*64-1:0]     later_fit;

  initial begin
    drift     = 1.0;
    later     = 0.0;
    later_fit = FIT;
  end

  function automatic real coefficient(input logic [4:0] code, input integer order);
    real own;
    own = $bitstoreal(FIT[(TERMS * code + order) * 64 +: 64]);
    if (later == 0.0) return own;
    return (1.0 - later) * own + later * $bitstoreal(later_fit[(TERMS * code + order) * 64 +: 64]);
  endfunction

  function automatic real frequency(input real v);
    real x, f;
    x = (v < 0.0 ? 0.0 : v > VDD ? VDD : v) / VDD - 0.5;
    f = 0.0;
    for (int k = TERMS - 1; k >= 0; k--)
      f = f * x + c[k];
    f = f * drift;
    return f < FLOOR_HZ ? FLOOR_HZ : f;
  endfunction

  // vctrl area
  // vctrl is read again after #0, because a value set at time 0 by a
  // declaration or another initial block can come before the always block
  // below waits on it.
  initial begin
    area = 0.0;
    mark = 0.0;
    held = vctrl;
    #0 held = vctrl;
  end

  always @(vctrl) begin
    area = area + held * ($realtime - mark);
    mark = $realtime;
    held = vctrl;
  end

  // phase integration
  // Each tick runs at the frequency of the mean vctrl over the tick before
  // it. A step inside a tick then counts by its area, and the order of events
  // that share a time step can't change the result.
  initial begin
    clk       = 1'b0;
    phase     = 0.5;
    fit_band  = 5'bx;
    fit_later = -1.0;
  end

  always begin : integrate
    real start, stop, boundary, f;

    #(TICK_S);
    area = area + held * ($realtime - mark);
    mark = $realtime;
    if (band !== fit_band || later != fit_later) begin
      fit_band  = band;
      fit_later = later;
      for (int k = 0; k < TERMS; k++)
        c[k] = coefficient(band, k);
    end
    f    = frequency(area / TICK_S);
    area = 0.0;

    // edges inside the coming tick
    start    = phase;
    stop     = phase + f * TICK_S;
    boundary = $floor(2.0 * start) / 2.0 + 0.5;
    while (boundary <= stop) begin
      clk     <= #((boundary - start) / f) ($floor(boundary) == boundary);
      boundary = boundary + 0.5;
    end
    phase = stop - $floor(stop);
  end

endmodule
