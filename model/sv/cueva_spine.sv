// ------------------------------------------------------------------------------
// cueva_spine.sv  highest clock frequency seen on the spine
// ------------------------------------------------------------------------------
`timescale 1s/1fs

module cueva_spine (
  input  logic clk
);

  // Each cycle's frequency is taken between two rising edges that the gate
  // passed, so a cycle that the gate held back counts as a longer one. A
  // testbench reads r[FASTEST], r[AT] and r[CYCLES] and clears them with
  // restart().
  localparam int FASTEST = 0;
  localparam int AT      = 1;
  localparam int CYCLES  = 2;
  localparam int LAST    = 3;
  real r [0:3];

  initial begin
    r[FASTEST] = 0.0;
    r[AT]      = 0.0;
    r[CYCLES]  = 0.0;
    r[LAST]    = -1.0;
  end

  task automatic restart;
    r[FASTEST] = 0.0;
    r[AT]      = 0.0;
    r[CYCLES]  = 0.0;
  endtask

  always @(posedge clk) begin
    if (r[LAST] >= 0.0 && $realtime > r[LAST] && 1.0 / ($realtime - r[LAST]) > r[FASTEST]) begin
      r[FASTEST] = 1.0 / ($realtime - r[LAST]);
      r[AT]      = $realtime;
    end
    r[CYCLES] = r[CYCLES] + 1.0;
    r[LAST]   = $realtime;
  end

endmodule
