// ------------------------------------------------------------------------------
// lock_detect.sv  one feedback edge in every reference cycle
// ------------------------------------------------------------------------------
module lock_detect #(
  parameter int WIDTH = 8,
  parameter int HOLD  = 1024
) (
  input  logic             refclk,
  input  logic             rst_n,
  input  logic             run,
  input  logic [WIDTH-1:0] edges,
  output logic             locked,
  output logic             lost
);

  localparam int HELD_WIDTH = $clog2(HOLD);

  logic                  single;
  logic [HELD_WIDTH-1:0] held;

  // At lock the feedback edges sit by the rising reference edge, half a
  // period from the falling edge on which fb_count samples, so every cycle
  // holds exactly one. A frequency error of 1/HOLD or more slips a whole
  // feedback period within the hold and gives a cycle with none or two.
  assign single = edges == WIDTH'(1);

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      held   <= '0;
      locked <= 1'b0;
      lost   <= 1'b0;
    end else if (!run) begin
      held   <= '0;
      locked <= 1'b0;
      lost   <= 1'b0;
    end else if (!locked) begin
      if (!single) begin
        held <= '0;
      end else begin
        held <= held + 1'b1;
        if (held == HELD_WIDTH'(HOLD - 1)) locked <= 1'b1;
      end
    end else if (!single) begin
      lost <= 1'b1;
    end
  end

endmodule
