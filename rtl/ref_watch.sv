// ------------------------------------------------------------------------------
// ref_watch.sv  feedback-domain watch for a stopped reference
// ------------------------------------------------------------------------------
module ref_watch #(
  parameter int WIDTH = 5,
  parameter int QUIET = 5
) (
  input  logic refclk,
  input  logic ref_rst_n,
  input  logic fb,
  input  logic fb_rst_n,
  output logic ref_lost,                  // feedback domain
  output logic ref_loss                   // reference domain, one cycle once the reference is back
);

  logic [WIDTH-1:0] rise_binary;
  logic [WIDTH-1:0] rise_next;
  logic [WIDTH-1:0] rise_gray;
  logic [WIDTH-1:0] fall_binary;
  logic [WIDTH-1:0] fall_next;
  logic [WIDTH-1:0] fall_gray;
  logic [WIDTH-1:0] rise_meta;
  logic [WIDTH-1:0] rise_sync;
  logic [WIDTH-1:0] rise_last;
  logic [WIDTH-1:0] fall_meta;
  logic [WIDTH-1:0] fall_sync;
  logic [WIDTH-1:0] fall_last;
  logic             seen;
  logic             armed;
  logic [3:0]       quiet;
  logic             lost_before;
  logic             loss_toggle;
  logic [2:0]       loss_sync;
  logic             taken;

  // reference edge counters
  // Gray counts of the rising and of the falling edges. A plain toggle would
  // alias whenever the feedback runs at half the reference rate or slower, and
  // these alias only below 1/32 of it. At lock the rising count changes on the
  // feedback edge and its sample is a race, while the falling count is half a
  // period clear of it.
  assign rise_next = rise_binary + 1'b1;
  assign fall_next = fall_binary + 1'b1;

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      rise_binary <= '0;
      rise_gray   <= '0;
    end else begin
      rise_binary <= rise_next;
      rise_gray   <= rise_next ^ (rise_next >> 1);
    end
  end

  always_ff @(negedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      fall_binary <= '0;
      fall_gray   <= '0;
    end else begin
      fall_binary <= fall_next;
      fall_gray   <= fall_next ^ (fall_next >> 1);
    end
  end

  // feedback-domain watch
  // QUIET counts after the two synchroniser flops, so lock is cleared within
  // 8 feedback cycles of the first missing reference edge at lock. Watching
  // only starts after the first reference edge, since a reference absent at
  // reset leaves en low anyway. ref_lost is held until the reference domain
  // has taken the loss back, so that locked and open can't rise again for the
  // few cycles that the sequencer still needs to leave LOCKED.
  assign seen = rise_sync != rise_last || fall_sync != fall_last;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      rise_meta   <= '0;
      rise_sync   <= '0;
      rise_last   <= '0;
      fall_meta   <= '0;
      fall_sync   <= '0;
      fall_last   <= '0;
      armed       <= 1'b0;
      quiet       <= '0;
      ref_lost    <= 1'b0;
      lost_before <= 1'b0;
      loss_toggle <= 1'b0;
    end else begin
      rise_meta <= rise_gray;
      rise_sync <= rise_meta;
      rise_last <= rise_sync;
      fall_meta <= fall_gray;
      fall_sync <= fall_meta;
      fall_last <= fall_sync;
      if (seen) begin
        armed <= 1'b1;
        quiet <= '0;
      end else if (armed && !ref_lost) begin
        if (quiet == 4'(QUIET - 1)) ref_lost <= 1'b1;
        quiet <= quiet + 1'b1;
      end
      if (ref_lost && quiet == '0 && taken == loss_toggle) ref_lost <= 1'b0;

      // The toggle follows ref_lost a cycle later, off the path through seen.
      // ref_lost can't clear in that cycle, since quiet is not 0 as it is set.
      lost_before <= ref_lost;
      if (ref_lost && !lost_before) loss_toggle <= ~loss_toggle;
    end
  end

  // loss taken by the reference domain, back in the feedback domain
  synchroniser taken_sync (.clk(fb), .rst_n(fb_rst_n), .d(loss_sync[2]), .q(taken));

  // loss event back in the reference domain
  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) loss_sync <= '0;
    else            loss_sync <= {loss_sync[1:0], loss_toggle};
  end

  assign ref_loss = loss_sync[2] ^ loss_sync[1];

endmodule
