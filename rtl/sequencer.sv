// ------------------------------------------------------------------------------
// sequencer.sv  start-up, calibration, lock watch and relock
// ------------------------------------------------------------------------------
module sequencer #(
  parameter int PRESET    = 88,
  parameter int ACQUIRE   = 2048,
  parameter int REACQUIRE = 512,
  parameter int SETTLED   = 2048,
  parameter int TRIES     = 3
) (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       power_down,
  input  logic       ref_loss,
  input  logic       band_en,
  input  logic [4:0] band_override,
  input  logic       search_done,
  input  logic [4:0] search_code,
  input  logic [4:0] search_band,
  input  logic       trim_done,
  input  logic       trim_failed,
  input  logic [4:0] trim_code,
  input  logic [1:0] trim_lvl,
  input  logic [4:0] trim_value,
  input  logic       lock_locked,
  input  logic       gate_open,
  output logic       search_run,
  output logic       trim_run,
  output logic [4:0] trim_start_band,
  output logic       lock_run,
  output logic       en,
  output logic       cal,
  output logic [1:0] lvl,
  output logic [4:0] b,
  output logic [4:0] t,
  output logic [4:0] result_band,
  output logic       locked,
  output logic       fail,
  output logic       busy,
  output logic [1:0] tries,
  output logic [3:0] state
);

  typedef enum logic [3:0] {
    PRESET_MID    = 4'd0,
    SEARCH        = 4'd1,
    GAIN          = 4'd2,
    RELEASE       = 4'd3,
    ACQUISITION   = 4'd4,
    LOCKED        = 4'd5,
    FAILED        = 4'd6,
    REACQUISITION = 4'd7
  } state_t;

  localparam int       TIMER_WIDTH = 12;
  localparam int       GATE_SEEN   = 4;       // cycles from LOCKED to the gate's state through its synchroniser
  localparam bit [4:0] SLOWEST     = 5'd31;

  state_t                 current;
  logic [TIMER_WIDTH-1:0] timer;
  logic [4:0]             band;
  logic                   try_failed;

  // try outcome
  // A stopped reference while locked is handled as a lost lock, so only a
  // stop during calibration or acquisition fails the try.
  always_comb begin
    case (current)
      GAIN:          try_failed = trim_failed;
      ACQUISITION:   try_failed = !lock_locked && timer == TIMER_WIDTH'(ACQUIRE - 1);
      REACQUISITION: try_failed = !lock_locked && timer == TIMER_WIDTH'(REACQUIRE - 1);
      default:       try_failed = 1'b0;
    endcase
    if (ref_loss && current != FAILED && current != LOCKED && current != REACQUISITION) try_failed = 1'b1;
  end

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      current <= PRESET_MID;
      timer   <= '0;
      band    <= SLOWEST;
      t       <= 5'd16;
      tries   <= '0;
    end else if (restart || power_down) begin
      current <= PRESET_MID;
      timer   <= '0;
      tries   <= '0;
    end else if (ref_loss && (current == LOCKED || current == REACQUISITION)) begin
      current <= REACQUISITION;
      timer   <= '0;
    end else if (try_failed) begin
      timer <= '0;
      if (current == GAIN) band <= trim_code;
      if (tries == 2'(TRIES - 1)) begin
        current <= FAILED;
        tries   <= 2'(TRIES);
      end else begin
        current <= PRESET_MID;
        tries   <= tries + 1'b1;
      end
    end else begin
      timer <= timer + 1'b1;
      case (current)
        PRESET_MID: if (timer == TIMER_WIDTH'(PRESET - 1)) begin
          current <= SEARCH;
          timer   <= '0;
          if (band_en) current <= GAIN;
        end
        SEARCH: if (search_done) begin
          current <= GAIN;
          timer   <= '0;
        end
        // The release preset is timed from the end of the last gain count,
        // since lvl is already back at 0.5 vdd through the margin check and
        // the trim division.
        GAIN: if (trim_done) begin
          current <= RELEASE;
          band    <= trim_code;
          t       <= trim_value;
        end else if (trim_lvl != 2'b00) begin
          timer <= '0;
        end
        RELEASE: if (timer >= TIMER_WIDTH'(PRESET - 1)) begin
          current <= ACQUISITION;
          timer   <= '0;
        end
        ACQUISITION, REACQUISITION: if (lock_locked) begin
          current <= LOCKED;
          timer   <= '0;
        end
        // A lost lock is first reacquired with band and trim held for
        // REACQUIRE cycles, and only then fails the try. A gate that win
        // closed without the detector seeing it is taken as a lost lock too,
        // since only a new lock opens it again. An open loop can stay inside
        // the window for a while when its error is very small, so tries are
        // cleared only once lock has held SETTLED cycles, and such a loop
        // still ends in FAILED.
        LOCKED: if (!lock_locked || (timer >= TIMER_WIDTH'(GATE_SEEN) && !gate_open)) begin
          current <= REACQUISITION;
          timer   <= '0;
        end else if (timer == TIMER_WIDTH'(SETTLED - 1)) begin
          timer <= timer;
          tries <= '0;
        end
        default: timer <= '0;
      endcase
    end
  end

  // block controls
  assign search_run      = current == SEARCH;
  assign trim_run        = current == GAIN;
  assign trim_start_band = band_en ? band_override : search_band;
  assign lock_run        = current == ACQUISITION || current == LOCKED || current == REACQUISITION;

  // analog codes
  always_comb begin
    case (current)
      PRESET_MID: b = band_en ? band_override : SLOWEST;
      SEARCH:     b = search_code;
      GAIN:       b = trim_code;
      default:    b = band;
    endcase
  end

  assign cal         = !en;
  assign lvl         = current == GAIN ? trim_lvl : 2'b00;
  assign result_band = band;
  assign fail        = current == FAILED;
  assign busy        = !locked && !fail;
  assign state       = current;

  // en resets the PFD and its window, and locked opens the output gate, so
  // both come from flops, a cycle after the state. A decode of the state can
  // glitch as several state bits change, as between REACQUISITION and LOCKED.
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      en     <= 1'b0;
      locked <= 1'b0;
    end else begin
      en     <= current == ACQUISITION || current == LOCKED || current == REACQUISITION;
      locked <= current == LOCKED;
    end
  end

endmodule
