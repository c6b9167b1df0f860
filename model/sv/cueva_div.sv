// ------------------------------------------------------------------------------
// cueva_div.sv  pulse-swallow feedback divider model
// ------------------------------------------------------------------------------
`timescale 1s/1fs

module cueva_div #(
  parameter real     DELAY_S,
  parameter real     F_MAX_HZ
) (
  input  logic       clk,
  input  logic [3:0] p,
  input  logic       s,
  output logic       fb
);

  integer  count;
  integer  ratio;
  realtime last;

  initial begin
    fb    = 1'b0;
    count = 0;
    ratio = 0;
    last  = -1.0;
  end

  // An edge closer than 1/F_MAX_HZ to the last counted edge is dropped, as a
  // divider clocked above its highest counting frequency would drop it.
  always begin
    @(posedge clk);
    if ($realtime - last >= 1.0 / F_MAX_HZ) begin
      last = $realtime;

      // P and S load at each cycle start
      if (count == 0) begin
        ratio = 2 * p + s;
        fb <= #(DELAY_S) 1'b1;
      end
      if (count == ratio / 2)
        fb <= #(DELAY_S) 1'b0;
      count = count + 1 >= ratio ? 0 : count + 1;
    end
  end

endmodule
