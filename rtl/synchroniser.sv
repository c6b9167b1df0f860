// ------------------------------------------------------------------------------
// synchroniser.sv  two-flop synchroniser on either clock edge
// ------------------------------------------------------------------------------
module synchroniser #(
  parameter bit FALLING = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic stage;

  generate
    if (FALLING) begin : falling
      always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
          stage <= 1'b0;
          q     <= 1'b0;
        end else begin
          stage <= d;
          q     <= stage;
        end
      end
    end else begin : rising
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
          stage <= 1'b0;
          q     <= 1'b0;
        end else begin
          stage <= d;
          q     <= stage;
        end
      end
    end
  endgenerate

endmodule
