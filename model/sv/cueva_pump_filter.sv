// ------------------------------------------------------------------------------
// cueva_pump_filter.sv  charge pump, loop filter and preset model
// ------------------------------------------------------------------------------
`timescale 1s/1fs

module cueva_pump_filter #(
  parameter real            TICK_S,
  parameter int             PUMP_LEVELS,
  parameter logic [64*PUMP_LEVELS-1:0]    PUMP_LEVEL_V,  // level j in word j, rising
  parameter logic [1984*PUMP_LEVELS-1:0]  UP_A,          // code k at level j in word 31 j + k - 1
  parameter logic [1984*PUMP_LEVELS-1:0]  DN_A,
  parameter real            LEAK_A,
  parameter real            R_OHM,
  parameter real            C1_F,
  parameter real            C2_F,
  parameter real            PRESET_OHM,
  parameter real            LEVEL_LOW_V,
  parameter real            LEVEL_MID_V,
  parameter real            LEVEL_HIGH_V,
  parameter real            START_V      // vctrl and the R-C1 node at time 0
) (
  input  logic              up,
  input  logic              dn,
  input  logic [4:0]        t,
  input  logic              cal,
  input  logic [1:0]        lvl,
  output real               vctrl
);

  // x' = A x + u for x = (v, z), held between input changes
  real        a, b, c, d;
  real        u1, u2;
  real        l1, l2;         // eigenvalues of A, l1 the smaller in size

  // Values read at every tick sit in one real array, because Icarus reads a
  // real variable through VPI but an array word directly, at about a quarter
  // of the cost.
  localparam int V           = 0;   // vctrl, on C2
  localparam int Z           = 1;   // R-C1 node
  localparam int LAST        = 2;
  localparam int P11         = 3;   // one-tick propagator
  localparam int P12         = 4;
  localparam int P21         = 5;
  localparam int P22         = 6;
  localparam int Q1          = 7;
  localparam int Q2          = 8;
  localparam int NOW         = 9;
  localparam int SPAN        = 10;
  localparam int NEXT        = 11;
  localparam int CLOCK       = 12;  // femtoseconds at the last tick
  real        r [0:12];

  // pump currents by level and code, 32 j + k, code 0 off
  real        level_v [0:PUMP_LEVELS-1];
  real        up_a [0:32*PUMP_LEVELS-1];
  real        dn_a [0:32*PUMP_LEVELS-1];

  `include "tick_clock.svh"

  function automatic real growth(input real rate, input real span);
    real x;
    x = rate * span;
    if (x > -1e-4 && x < 1e-4) return span * (1.0 + x / 2.0 + x * x / 6.0);
    return ($exp(x) - 1.0) / rate;
  endfunction

  // ------------------------------------------------------------------------------
  // Exact step
  // ------------------------------------------------------------------------------
  // Sylvester's formula gives x(t) = M1 (e1 x0 + g1 u) + M2 (e2 x0 + g2 u),
  // with Mi the spectral projectors of A, ei = exp(li t) and
  // gi = (ei - 1) / li. Without the preset l1 is exactly zero, so the total
  // charge grows linearly and nothing is lost to rounding.
  task automatic propagate(input real span, input real v0, input real z0, output real v1, output real z1);
    real e1, e2, g1, g2, y1v, y1z, y2v, y2z;

    e1  = $exp(l1 * span);
    e2  = $exp(l2 * span);
    g1  = growth(l1, span);
    g2  = growth(l2, span);
    y1v = e1 * v0 + g1 * u1;
    y1z = e1 * z0 + g1 * u2;
    y2v = e2 * v0 + g2 * u1;
    y2z = e2 * z0 + g2 * u2;
    v1  = ((a - l2) * y1v + b * y1z - (a - l1) * y2v - b * y2z) / (l1 - l2);
    z1  = (c * y1v + (d - l2) * y1z - c * y2v - (d - l1) * y2z) / (l1 - l2);
  endtask

  task automatic advance;
    r[NOW]  = $realtime;
    r[SPAN] = r[NOW] - r[LAST];
    r[LAST] = r[NOW];
    if (r[SPAN] > 0.999999 * TICK_S && r[SPAN] < 1.000001 * TICK_S) begin
      r[NEXT] = r[P11] * r[V] + r[P12] * r[Z] + r[Q1];
      r[Z]    = r[P21] * r[V] + r[P22] * r[Z] + r[Q2];
      r[V]    = r[NEXT];
    end else if (r[SPAN] > 0.0)
      propagate(r[SPAN], r[V], r[Z], r[V], r[Z]);
  endtask

  // ------------------------------------------------------------------------------
  // Drive
  // ------------------------------------------------------------------------------
  // Each current is taken at vctrl when the inputs change and held until they
  // change again, linear between the two nearest levels. Beyond the measured
  // span the end level's current is held, since a cold start from 0 V or an
  // open loop can take vctrl there.
  function automatic real pump_at(input logic sink, input logic [4:0] code, input real v);
    int  j;
    real share, low, high;

    j = 0;
    while (j < PUMP_LEVELS - 2 && v > level_v[j + 1])
      j++;
    // an input event at time 0 may come before the levels are unpacked
    if (level_v[j + 1] > level_v[j])
      share = (v - level_v[j]) / (level_v[j + 1] - level_v[j]);
    else
      share = 0.0;
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    low  = sink ? dn_a[32 * j + code] : up_a[32 * j + code];
    high = sink ? dn_a[32 * (j + 1) + code] : up_a[32 * (j + 1) + code];
    return low + share * (high - low);
  endfunction

  task automatic update;
    real  current, conductance, level, half, spread;
    logic tap;

    current = LEAK_A + (up === 1'b1 ? pump_at(1'b0, t, r[V]) : 0.0) - (dn === 1'b1 ? pump_at(1'b1, t, r[V]) : 0.0);

    // lvl 11 selects no tap
    tap = 1'b1;
    case (lvl)
      2'b00:   level = LEVEL_MID_V;
      2'b01:   level = LEVEL_LOW_V;
      2'b10:   level = LEVEL_HIGH_V;
      default: begin
        level = 0.0;
        tap   = 1'b0;
      end
    endcase
    conductance = cal === 1'b1 && tap ? 1.0 / PRESET_OHM : 0.0;

    a  = -(1.0 / R_OHM + conductance) / C2_F;
    b  = 1.0 / (R_OHM * C2_F);
    c  = 1.0 / (R_OHM * C1_F);
    d  = -(1.0 / R_OHM + conductance) / C1_F;
    u1 = (current + conductance * level) / C2_F;
    u2 = conductance * level / C1_F;

    // small eigenvalue from the determinant, which is exactly zero without the preset
    half   = (a + d) / 2.0;
    spread = $sqrt((a - d) * (a - d) / 4.0 + b * c);
    l2     = half - spread;
    l1     = conductance * (2.0 / R_OHM + conductance) / (C1_F * C2_F) / l2;

    // one-tick propagator
    propagate(TICK_S, 0.0, 0.0, r[Q1], r[Q2]);
    propagate(TICK_S, 1.0, 0.0, r[P11], r[P21]);
    propagate(TICK_S, 0.0, 1.0, r[P12], r[P22]);
    r[P11] = r[P11] - r[Q1];
    r[P21] = r[P21] - r[Q2];
    r[P12] = r[P12] - r[Q1];
    r[P22] = r[P22] - r[Q2];
  endtask

  // ------------------------------------------------------------------------------
  // Output
  // ------------------------------------------------------------------------------
  // The currents are unpacked once, because Icarus builds a wide parameter
  // afresh at every use.
  initial begin : start
    logic [64*PUMP_LEVELS-1:0]   levels;
    logic [1984*PUMP_LEVELS-1:0] words;

    levels = PUMP_LEVEL_V;
    for (int j = 0; j < PUMP_LEVELS; j++)
      level_v[j] = $bitstoreal(levels[j * 64 +: 64]);
    words = UP_A;
    for (int j = 0; j < PUMP_LEVELS; j++) begin
      up_a[32 * j] = 0.0;
      for (int code = 1; code < 32; code++)
        up_a[32 * j + code] = $bitstoreal(words[(31 * j + code - 1) * 64 +: 64]);
    end
    words = DN_A;
    for (int j = 0; j < PUMP_LEVELS; j++) begin
      dn_a[32 * j] = 0.0;
      for (int code = 1; code < 32; code++)
        dn_a[32 * j + code] = $bitstoreal(words[(31 * j + code - 1) * 64 +: 64]);
    end

    r[V]     = START_V;
    r[Z]     = START_V;
    r[LAST]  = 0.0;
    r[CLOCK] = 0.0;
    update;
    vctrl = START_V;

    // codes set at time 0 may raise no event here
    #0 update;
  end

  always @(up or dn or t or cal or lvl) begin
    advance;
    update;
    vctrl = r[V];
  end

  // The tick repeats advance inline, since a task call costs Icarus more than
  // the step itself.
  always #(TICK_S) begin
    r[CLOCK] = r[CLOCK] + TICK_FS;
    r[NOW]   = r[CLOCK] / 1.0e15;
    r[SPAN]  = r[NOW] - r[LAST];
    r[LAST]  = r[NOW];
    if (r[SPAN] > 0.999999 * TICK_S && r[SPAN] < 1.000001 * TICK_S) begin
      r[NEXT] = r[P11] * r[V] + r[P12] * r[Z] + r[Q1];
      r[Z]    = r[P21] * r[V] + r[P22] * r[Z] + r[Q2];
      r[V]    = r[NEXT];
    end else if (r[SPAN] > 0.0)
      propagate(r[SPAN], r[V], r[Z], r[V], r[Z]);
    vctrl = r[V];
  end

endmodule
