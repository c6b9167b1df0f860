// ------------------------------------------------------------------------------
// lock_detect.sv  cumulative count difference lock detector
// ------------------------------------------------------------------------------
module lock_detect #(
  parameter int WIDTH = 8,
  parameter int HOLD  = 128
) (
  input  logic             refclk,
  input  logic             rst_n,
  input  logic             run,
  input  logic [WIDTH-1:0] edges,
  output logic             locked,
  output logic             lost
);

  logic signed [WIDTH+1:0] difference;
  logic signed [WIDTH+1:0] difference_next;
  logic                    near;
  logic [7:0]              held;

  assign difference_next = difference + $signed({2'b00, edges}) - 1;
  assign near            = difference_next >= -1 && difference_next <= 1;

  // Before lock a step outside ±1 zeroes the difference and restarts the hold,
  // because a cycle slip during acquisition would otherwise leave it at -2 for
  // good. After lock the baseline is kept and a step outside ±1 is a loss.
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      difference <= '0;
      held       <= '0;
      locked     <= 1'b0;
      lost       <= 1'b0;
    end else if (!run) begin
      difference <= '0;
      held       <= '0;
      locked     <= 1'b0;
      lost       <= 1'b0;
    end else if (!locked) begin
      if (near) begin
        difference <= difference_next;
        held       <= held + 1'b1;
        if (held == 8'(HOLD - 1)) locked <= 1'b1;
      end else begin
        difference <= '0;
        held       <= '0;
      end
    end else if (near) begin
      difference <= difference_next;
    end else begin
      lost <= 1'b1;
    end
  end

endmodule
