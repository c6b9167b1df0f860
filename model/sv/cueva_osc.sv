// ------------------------------------------------------------------------------
// cueva_osc.sv  phase-integrating ring oscillator model
// ------------------------------------------------------------------------------
`timescale 1s/1fs

module cueva_osc #(
  parameter real              VDD,
  parameter real              TICK_S,
  parameter real              FLOOR_HZ,
  parameter logic [6143:0]    FIT        // c0, c1, c2 of band k in words 3k to 3k+2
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
  real        c0, c1, c2;

  function automatic real coefficient(input logic [4:0] code, input integer order);
    return $bitstoreal(FIT[(3 * code + order) * 64 +: 64]);
  endfunction

  function automatic real frequency(input real v);
    real x, f;
    x = (v < 0.0 ? 0.0 : v > VDD ? VDD : v) / VDD - 0.5;
    f = c0 + c1 * x + c2 * x * x;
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
    clk      = 1'b0;
    phase    = 0.5;
    fit_band = 5'bx;
  end

  always begin : integrate
    real start, stop, boundary, f;

    #(TICK_S);
    area = area + held * ($realtime - mark);
    mark = $realtime;
    if (band !== fit_band) begin
      fit_band = band;
      c0 = coefficient(band, 0);
      c1 = coefficient(band, 1);
      c2 = coefficient(band, 2);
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
