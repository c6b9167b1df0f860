// ------------------------------------------------------------------------------
// lock_detect.sv  phase-window lock detector
// ------------------------------------------------------------------------------
module lock_detect #(
  parameter int WIDTH = 8,
  parameter int HOLD  = 64
) (
  input  logic             refclk,
  input  logic             rst_n,
  input  logic             run,
  input  logic             win,           // PFD window, synchronised
  input  logic [WIDTH-1:0] edges,
  output logic             locked
);

  localparam int HELD_WIDTH = $clog2(HOLD);

  logic                  good;
  logic [HELD_WIDTH-1:0] held;

  // A cycle counts when the PFD's last pair fell inside its window and the
  // cycle held exactly one feedback edge. The count is a second check that
  // costs nothing: at lock the feedback edges sit half a period from the
  // falling edge on which both are sampled.
  assign good = win && edges == WIDTH'(1);

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      held   <= '0;
      locked <= 1'b0;
    end else if (!run || !good) begin
      held   <= '0;
      locked <= 1'b0;
    end else if (!locked) begin
      held <= held + 1'b1;
      if (held == HELD_WIDTH'(HOLD - 1)) locked <= 1'b1;
    end
  end

endmodule
