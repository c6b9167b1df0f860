// ------------------------------------------------------------------------------
// cueva_ctrl.sv  CUEVA logic top
// ------------------------------------------------------------------------------
module cueva_ctrl (
  input  logic        refclk,
  input  logic        fb,
  input  logic        rst_n,
  input  logic        win,
  input  logic        late,
  input  logic        clk_valid,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        en,
  output logic        cal,
  output logic [1:0]  lvl,
  output logic [4:0]  b,
  output logic [4:0]  t,
  output logic [3:0]  p,
  output logic        s,
  output logic        locked,
  output logic        fail,
  output logic        open,
  output logic        pd
);

  localparam int         WIDTH    = 8;          // feedback edges a reference cycle, at most 255
  localparam int         PRESET   = 88;
  localparam int         CROSSING = 2;
  localparam logic [3:0] LOCKED   = 4'd5;       // sequencer state

  logic             ref_rst_n;
  logic             fb_rst_n;
  logic [WIDTH-1:0] edges;
  logic             ref_lost;
  logic             ref_loss;
  logic             restart;
  logic             band_en;
  logic [4:0]       band_override;
  logic             trim_en;
  logic [4:0]       trim_override;
  logic             search_run;
  logic             search_done;
  logic [4:0]       search_code;
  logic [4:0]       search_band;
  logic [10:0]      search_count;
  logic [4:0]       search_count_band;
  logic             trim_run;
  logic [4:0]       trim_start_band;
  logic             trim_done;
  logic             trim_failed;
  logic [4:0]       trim_code;
  logic [1:0]       trim_lvl;
  logic [4:0]       trim_value;
  logic [10:0]      c3;
  logic [10:0]      c7;
  logic [1:0]       moves;
  logic             lock_run;
  logic             lock_locked;
  logic             sequence_en;
  logic             sequence_cal;
  logic             sequence_locked;
  logic             busy;
  logic [1:0]       tries;
  logic [4:0]       result_band;
  logic [3:0]       state;
  logic             win_sync;
  logic             late_sync;
  logic             valid_sync;
  logic             open_clear_n;
  logic             gate;
  logic             gate_sync;

  // resets
  reset_sync ref_reset (.clk(refclk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  reset_sync fb_reset  (.clk(fb),     .rst_n(rst_n), .rst_n_sync(fb_rst_n));

  // PFD window and output gate
  // win and late come from the PFD without a clock. Each is settled well
  // before the falling reference edge while the loop is near lock, and is
  // taken there by two flops, so a change near that edge only moves its
  // effect by one cycle. Both are read on their own, never as a pair.
  synchroniser #(.FALLING(1'b1)) win_in  (.clk(refclk), .rst_n(ref_rst_n), .d(win),  .q(win_sync));
  synchroniser #(.FALLING(1'b1)) late_in (.clk(refclk), .rst_n(ref_rst_n), .d(late), .q(late_sync));
  synchroniser valid_in (.clk(refclk), .rst_n(ref_rst_n), .d(clk_valid), .q(valid_sync));

  // feedback domain
  fb_count #(
    .WIDTH      (WIDTH)
  ) counter (
    .fb         (fb),
    .fb_rst_n   (fb_rst_n),
    .refclk     (refclk),
    .ref_rst_n  (ref_rst_n),
    .edges      (edges)
  );

  ref_watch watch (
    .refclk     (refclk),
    .ref_rst_n  (ref_rst_n),
    .fb         (fb),
    .fb_rst_n   (fb_rst_n),
    .ref_lost   (ref_lost),
    .ref_loss   (ref_loss)
  );

  // registers
  registers regs (
    .refclk        (refclk),
    .rst_n         (ref_rst_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .p             (p),
    .s             (s),
    .band_en       (band_en),
    .band_override (band_override),
    .trim_en       (trim_en),
    .trim_override (trim_override),
    .restart       (restart),
    .pd            (pd),
    .locked        (sequence_locked),
    .fail          (fail),
    .busy          (busy),
    .tries         (tries),
    .clk_valid     (valid_sync),
    .win           (win_sync),
    .late          (late_sync),
    .state         (state),
    .band          (result_band),
    .trim          (t),
    .moves         (moves),
    .c3            (c3),
    .c7            (c7),
    .search_count  (search_count),
    .search_band   (search_count_band)
  );

  // calibration
  band_search #(
    .WIDTH      (WIDTH),
    .CROSSING   (CROSSING)
  ) search (
    .refclk     (refclk),
    .rst_n      (ref_rst_n),
    .run        (search_run),
    .edges      (edges),
    .code       (search_code),
    .done       (search_done),
    .band       (search_band),
    .last_count (search_count),
    .last_band  (search_count_band)
  );

  pump_trim #(
    .WIDTH         (WIDTH),
    .PRESET        (PRESET),
    .CROSSING      (CROSSING)
  ) pump (
    .refclk        (refclk),
    .rst_n         (ref_rst_n),
    .run           (trim_run),
    .start_band    (trim_start_band),
    .band_fixed    (band_en),
    .trim_fixed    (trim_en),
    .trim_override (trim_override),
    .edges         (edges),
    .code          (trim_code),
    .lvl           (trim_lvl),
    .done          (trim_done),
    .failed        (trim_failed),
    .trim          (trim_value),
    .c3            (c3),
    .c7            (c7),
    .moves         (moves)
  );

  lock_detect #(
    .WIDTH      (WIDTH)
  ) lock (
    .refclk     (refclk),
    .rst_n      (ref_rst_n),
    .run        (lock_run),
    .win        (win_sync),
    .edges      (edges),
    .locked     (lock_locked)
  );

  sequencer #(
    .PRESET          (PRESET)
  ) control (
    .refclk          (refclk),
    .rst_n           (ref_rst_n),
    .restart         (restart),
    .power_down      (pd),
    .ref_loss        (ref_loss),
    .band_en         (band_en),
    .band_override   (band_override),
    .search_done     (search_done),
    .search_code     (search_code),
    .search_band     (search_band),
    .trim_done       (trim_done),
    .trim_failed     (trim_failed),
    .trim_code       (trim_code),
    .trim_lvl        (trim_lvl),
    .trim_value      (trim_value),
    .lock_locked     (lock_locked),
    .gate_open       (gate_sync),
    .search_run      (search_run),
    .trim_run        (trim_run),
    .trim_start_band (trim_start_band),
    .lock_run        (lock_run),
    .en              (sequence_en),
    .cal             (sequence_cal),
    .lvl             (lvl),
    .b               (b),
    .t               (t),
    .result_band     (result_band),
    .locked          (sequence_locked),
    .fail            (fail),
    .busy            (busy),
    .tries           (tries),
    .state           (state)
  );

  // output gate
  // gate is set as lock is declared and cleared as lock is lost. win falling
  // clears it at once, without a reference edge, and it then stays low until
  // lock is declared again, because the PFD raises win on the next pair inside
  // the window, before the detector has seen the loss, and the ring can still
  // be off its channel then. The clear is released as win rises, which may be
  // near a reference edge, but gate's next value is then 0 as well, since a
  // new lock needs 64 cycles of win high. The sequencer sees gate through a
  // synchroniser, so a clear that the detector missed still counts as a loss.
  assign open_clear_n = ref_rst_n && win;

  always_ff @(posedge refclk or negedge open_clear_n) begin
    if (!open_clear_n) gate <= 1'b0;
    else               gate <= state == LOCKED && (!sequence_locked || gate);
  end

  synchroniser gate_in (.clk(refclk), .rst_n(ref_rst_n), .d(gate), .q(gate_sync));

  // A stopped reference gates en, locked and open from the feedback domain,
  // because the reference domain has no clock to clear them. Power-down also
  // turns the preset ladder off.
  assign en     = sequence_en && !ref_lost;
  assign locked = sequence_locked && !ref_lost;
  assign open   = gate && !ref_lost;
  assign cal    = sequence_cal && !pd;

endmodule
