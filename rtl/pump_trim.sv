// ------------------------------------------------------------------------------
// pump_trim.sv  gain counts, band margin check and pump trim
// ------------------------------------------------------------------------------
module pump_trim #(
  parameter int WIDTH    = 8,
  parameter int PRESET   = 88,
  parameter int CROSSING = 2,
  parameter int WINDOW   = 128,
  parameter int TRIM_K   = 760
) (
  input  logic             refclk,
  input  logic             rst_n,
  input  logic             run,
  input  logic [4:0]       start_band,
  input  logic             band_fixed,
  input  logic             trim_fixed,
  input  logic [4:0]       trim_override,
  input  logic [WIDTH-1:0] edges,
  output logic [4:0]       code,          // band under count
  output logic [1:0]       lvl,
  output logic             done,
  output logic             failed,
  output logic [4:0]       trim,
  output logic [10:0]      c3,
  output logic [10:0]      c7,
  output logic [1:0]       moves
);

  typedef enum logic [2:0] {IDLE, LOW, HIGH, CHECK, DIVIDE, DONE, FAILED} step_t;

  localparam int SKIP = PRESET + CROSSING;
  localparam int LAST = SKIP + WINDOW - 1;

  localparam logic [1:0] LEVEL_MID  = 2'b00;
  localparam logic [1:0] LEVEL_LOW  = 2'b01;
  localparam logic [1:0] LEVEL_HIGH = 2'b10;

  step_t              step;
  logic [7:0]         timer;
  logic [10:0]        count;
  logic [11:0]        sum;
  logic [10:0]        total;
  logic signed [16:0] c3_wide;
  logic signed [16:0] c7_wide;
  logic signed [16:0] high_end;
  logic signed [16:0] low_end;
  logic               short_high;
  logic               short_low;
  logic signed [11:0] difference;
  logic [11:0]        numerator;
  logic [11:0]        divisor;
  logic [11:0]        remainder;
  logic [12:0]        shifted;
  logic [11:0]        quotient;
  logic [3:0]         steps_left;

  // window count, saturating
  assign sum   = {1'b0, count} + 12'(edges);
  assign total = sum[11] ? 11'h7ff : sum[10:0];

  // margin check
  // The ends E_high = C7 + (C7 - C3)/8 and E_low = C3 - (C7 - C3)/8 must reach
  // 1.1 x 128 and 0.9 x 128. Times 8 and for whole counts that is
  // 9 C7 - C3 >= 1127 and 9 C3 - C7 <= 921.
  assign c3_wide    = {6'b0, c3};
  assign c7_wide    = {6'b0, c7};
  assign high_end   = 9 * c7_wide - c3_wide;
  assign low_end    = 9 * c3_wide - c7_wide;
  assign short_high = high_end < 1127;
  assign short_low  = low_end > 921;

  // trim division
  // code = round half up of K / D = floor((2 K + D) / (2 D)), one quotient bit
  // a cycle by restoring division.
  assign difference = {1'b0, c7} - {1'b0, c3};
  assign shifted    = {remainder, numerator[11]};

  always_comb begin
    case (step)
      LOW:     lvl = LEVEL_LOW;
      HIGH:    lvl = LEVEL_HIGH;
      default: lvl = LEVEL_MID;
    endcase
  end

  assign done   = step == DONE;
  assign failed = step == FAILED;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= IDLE;
      timer      <= '0;
      count      <= '0;
      code       <= '0;
      trim       <= 5'd16;
      c3         <= '0;
      c7         <= '0;
      moves      <= '0;
      numerator  <= '0;
      divisor    <= '0;
      remainder  <= '0;
      quotient   <= '0;
      steps_left <= '0;
    end else if (!run) begin
      step  <= IDLE;
      timer <= '0;
      count <= '0;
      code  <= start_band;
    end else begin
      case (step)
        IDLE: begin
          step  <= LOW;
          moves <= '0;
        end

        // preset and count at 0.3 vdd, then at 0.7 vdd
        LOW, HIGH: begin
          timer <= timer + 1'b1;
          if (timer >= 8'(SKIP)) count <= total;
          if (timer == 8'(LAST)) begin
            timer <= '0;
            count <= '0;
            if (step == LOW) begin
              c3   <= total;
              step <= HIGH;
            end else begin
              c7   <= total;
              step <= CHECK;
            end
          end
        end

        CHECK: begin
          if (!short_high && !short_low) begin
            if (trim_fixed) begin
              trim <= trim_override;
              step <= DONE;
            end else if (difference <= 0) begin
              step <= FAILED;
            end else begin
              numerator  <= 12'(2 * TRIM_K) + 12'(difference);
              divisor    <= {difference[10:0], 1'b0};
              remainder  <= '0;
              quotient   <= '0;
              steps_left <= 4'd12;
              step       <= DIVIDE;
            end
          end else if (band_fixed || (short_high && short_low) || moves == 2'd2) begin
            step <= FAILED;
          end else if (short_high ? code == 5'd0 : code == 5'd31) begin
            step <= FAILED;
          end else begin
            code  <= short_high ? code - 1'b1 : code + 1'b1;
            moves <= moves + 1'b1;
            step  <= LOW;
          end
        end

        DIVIDE: begin
          if (steps_left != 0) begin
            numerator  <= numerator << 1;
            steps_left <= steps_left - 1'b1;
            if (shifted >= {1'b0, divisor}) begin
              remainder <= 12'(shifted - {1'b0, divisor});
              quotient  <= {quotient[10:0], 1'b1};
            end else begin
              remainder <= shifted[11:0];
              quotient  <= {quotient[10:0], 1'b0};
            end
          end else if (quotient >= 12'd1 && quotient <= 12'd31) begin
            trim <= quotient[4:0];
            step <= DONE;
          end else begin
            step <= FAILED;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
