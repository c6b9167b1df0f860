// ------------------------------------------------------------------------------
// band_search.sv  binary band search on 64-cycle counts
// ------------------------------------------------------------------------------
module band_search #(
  parameter int WIDTH    = 8,
  parameter int SETTLE   = 2,
  parameter int CROSSING = 2,
  parameter int WINDOW   = 64
) (
  input  logic             refclk,
  input  logic             rst_n,
  input  logic             run,
  input  logic [WIDTH-1:0] edges,
  output logic [4:0]       code,          // band under count
  output logic             done,
  output logic [4:0]       band,          // result, held after done
  output logic [10:0]      last_count,
  output logic [4:0]       last_band
);

  typedef enum logic [2:0] {IDLE, TRIAL, HERE, ABOVE, DONE} step_t;

  // The counted window starts CROSSING cycles late, which covers the Gray
  // crossing between a code change and the first edges it counts.
  localparam int SKIP = SETTLE + CROSSING;
  localparam int LAST = SKIP + WINDOW - 1;

  step_t       step;
  logic [6:0]  timer;
  logic [2:0]  bit_index;
  logic [10:0] count;
  logic [11:0] sum;
  logic [10:0] total;
  logic [10:0] here_count;
  logic        here_known;
  logic        keep;
  logic        known;
  logic [4:0]  kept_band;
  logic [4:0]  next_trial;
  logic [10:0] here_distance;
  logic [10:0] above_distance;

  // window count, saturating
  assign sum   = {1'b0, count} + 12'(edges);
  assign total = sum[11] ? 11'h7ff : sum[10:0];

  // trial decision
  assign keep       = total >= 11'(WINDOW);
  assign known      = here_known | keep;
  assign kept_band  = keep ? code : band;
  assign next_trial = kept_band | (5'd1 << (bit_index - 3'd1));

  // nearer of the two bracketing codes
  assign here_distance  = here_count >= 11'(WINDOW) ? here_count - 11'(WINDOW) : 11'(WINDOW) - here_count;
  assign above_distance = total >= 11'(WINDOW) ? total - 11'(WINDOW) : 11'(WINDOW) - total;

  assign done = step == DONE;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= IDLE;
      timer      <= '0;
      bit_index  <= '0;
      count      <= '0;
      code       <= '0;
      band       <= '0;
      here_count <= '0;
      here_known <= 1'b0;
      last_count <= '0;
      last_band  <= '0;
    end else if (!run) begin
      step  <= IDLE;
      timer <= '0;
      count <= '0;
      code  <= '0;
    end else begin
      if (step == IDLE) begin
        step       <= TRIAL;
        bit_index  <= 3'd4;
        code       <= 5'b10000;
        band       <= '0;
        here_known <= 1'b0;
      end else if (step != DONE) begin
        timer <= timer + 1'b1;
        if (timer >= 7'(SKIP)) count <= total;

        // window closed
        if (timer == 7'(LAST)) begin
          timer      <= '0;
          count      <= '0;
          last_count <= total;
          last_band  <= code;
          case (step)
            TRIAL: begin
              band <= kept_band;
              if (keep) begin
                here_count <= total;
                here_known <= 1'b1;
              end
              if (bit_index != 3'd0) begin
                bit_index <= bit_index - 1'b1;
                code      <= next_trial;
              end else if (!known) begin
                step <= HERE;
                code <= kept_band;
              end else if (kept_band != 5'd31) begin
                step <= ABOVE;
                code <= kept_band + 1'b1;
              end else begin
                step <= DONE;
                code <= kept_band;
              end
            end
            HERE: begin
              here_count <= total;
              here_known <= 1'b1;
              step       <= ABOVE;
              code       <= band + 1'b1;
            end
            default: begin
              // a tie keeps the faster code
              step <= DONE;
              if (above_distance < here_distance) begin
                band <= code;
              end else begin
                code <= band;
              end
            end
          endcase
        end
      end
    end
  end

endmodule
