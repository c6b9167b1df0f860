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

  localparam int LOW  = WIDTH / 2;
  localparam int HIGH = WIDTH - LOW;

  logic [LOW-1:0]   low;
  logic [HIGH-1:0]  high;
  logic             carry;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] sampled;
  logic [WIDTH-1:0] previous;

  // feedback-domain counter
  // The feedback runs near 2 GHz in band search at the fast corner. The upper
  // half steps on a carry registered one edge ahead, so no path here is longer
  // than a 4-bit increment.
  assign binary_next = {carry ? high + 1'b1 : high, low + 1'b1};

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      low   <= '0;
      high  <= '0;
      carry <= 1'b0;
      gray  <= '0;
    end else begin
      {high, low} <= binary_next;
      carry       <= low == LOW'((1 << LOW) - 2);
      gray        <= binary_next ^ (binary_next >> 1);
    end
  end

  // crossing
  // Sampled on the falling reference edge, so that at lock the sample sits half
  // a period away from the feedback edges being counted. The second stage takes
  // it on the rising edge, which leaves the count logic a whole reference cycle.
  always_ff @(negedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) gray_meta <= '0;
    else            gray_meta <= gray;
  end

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) gray_sync <= '0;
    else            gray_sync <= gray_meta;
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
