// ------------------------------------------------------------------------------
// fb_count.sv  feedback edge counter and its Gray-code crossing
// ------------------------------------------------------------------------------
module fb_count #(
  parameter int WIDTH = 8
) (
  input  logic             fb,
  input  logic             fb_rst_n,
  input  logic             refclk,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] edges          // feedback edges in the last reference cycle
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] sampled;
  logic [WIDTH-1:0] previous;

  // feedback-domain counter
  assign binary_next = binary + 1'b1;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // crossing
  // Sampled on the falling reference edge, so that at lock the sample sits half
  // a period away from the feedback edges being counted.
  always_ff @(negedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // Gray to binary
  always_comb begin
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      sampled[bit_index] = ^(gray_sync >> bit_index);
  end

  // edges per reference cycle
  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) previous <= '0;
    else            previous <= sampled;
  end

  assign edges = sampled - previous;

endmodule
