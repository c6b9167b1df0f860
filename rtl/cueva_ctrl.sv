// ------------------------------------------------------------------------------
// cueva_ctrl.sv  CUEVA logic top
// ------------------------------------------------------------------------------
module cueva_ctrl (
  input  logic        refclk,
  input  logic        fb,
  input  logic        rst_n,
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
  output logic        fail
);

  localparam int WIDTH    = 8;          // feedback edges a reference cycle, at most 255
  localparam int PRESET   = 88;
  localparam int CROSSING = 2;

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
  logic             lock_lost;
  logic             sequence_en;
  logic             sequence_locked;
  logic             busy;
  logic [1:0]       tries;
  logic [4:0]       result_band;
  logic [3:0]       state;

  // resets
  reset_sync ref_reset (.clk(refclk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  reset_sync fb_reset  (.clk(fb),     .rst_n(rst_n), .rst_n_sync(fb_rst_n));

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
    .locked        (sequence_locked),
    .fail          (fail),
    .busy          (busy),
    .tries         (tries),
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
    .edges      (edges),
    .locked     (lock_locked),
    .lost       (lock_lost)
  );

  sequencer #(
    .PRESET          (PRESET)
  ) control (
    .refclk          (refclk),
    .rst_n           (ref_rst_n),
    .restart         (restart),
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
    .lock_lost       (lock_lost),
    .search_run      (search_run),
    .trim_run        (trim_run),
    .trim_start_band (trim_start_band),
    .lock_run        (lock_run),
    .en              (sequence_en),
    .cal             (cal),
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

  // A stopped reference gates en and locked from the feedback domain, because
  // the reference domain has no clock to clear them.
  assign en     = sequence_en && !ref_lost;
  assign locked = sequence_locked && !ref_lost;

endmodule
