// ------------------------------------------------------------------------------
// cueva_parts.svh  model instances with their params.svh values
// ------------------------------------------------------------------------------
`ifndef CUEVA_PARTS_SVH
`define CUEVA_PARTS_SVH

`define CUEVA_PFD(NAME, REFCLK, FB, EN, UP, DN, WIN, LATE, WINDOW) \
  cueva_pfd #( \
    .RESET_S      (`CUEVA_RESET_S), \
    .WINDOW_S     (WINDOW) \
  ) NAME ( \
    .refclk       (REFCLK), \
    .fb           (FB), \
    .en           (EN), \
    .up           (UP), \
    .dn           (DN), \
    .win          (WIN), \
    .late         (LATE) \
  );

`define CUEVA_PUMP_FILTER(NAME, START, UP, DN, T, CAL, LVL, VCTRL) \
  cueva_pump_filter #( \
    .TICK_S       (`CUEVA_TICK_S), \
    .PUMP_LEVELS  (`CUEVA_PUMP_LEVELS), \
    .PUMP_LEVEL_V (`CUEVA_PUMP_LEVEL_V), \
    .UP_A         (`CUEVA_UP_A), \
    .DN_A         (`CUEVA_DN_A), \
    .LEAK_A       (`CUEVA_LEAK_A), \
    .R_OHM        (`CUEVA_R_OHM), \
    .C1_F         (`CUEVA_C1_F), \
    .C2_F         (`CUEVA_C2_F), \
    .PRESET_OHM   (`CUEVA_PRESET_OHM), \
    .LEVEL_LOW_V  (`CUEVA_LEVEL_LOW_V), \
    .LEVEL_MID_V  (`CUEVA_LEVEL_MID_V), \
    .LEVEL_HIGH_V (`CUEVA_LEVEL_HIGH_V), \
    .START_V      (START) \
  ) NAME ( \
    .up           (UP), \
    .dn           (DN), \
    .t            (T), \
    .cal          (CAL), \
    .lvl          (LVL), \
    .vctrl        (VCTRL) \
  );

`define CUEVA_OSC(NAME, VCTRL, BAND, CLK) \
  cueva_osc #( \
    .VDD          (`CUEVA_VDD), \
    .TICK_S       (`CUEVA_TICK_S), \
    .FLOOR_HZ     (`CUEVA_FLOOR_HZ), \
    .FIT          (`CUEVA_FIT) \
  ) NAME ( \
    .vctrl        (VCTRL), \
    .band         (BAND), \
    .clk          (CLK) \
  );

`define CUEVA_DIV(NAME, CLK, P, S, FB) \
  cueva_div #( \
    .DELAY_S      (`CUEVA_DIV_DELAY_S), \
    .F_MAX_HZ     (`CUEVA_DIV_F_MAX_HZ) \
  ) NAME ( \
    .clk          (CLK), \
    .p            (P), \
    .s            (S), \
    .fb           (FB) \
  );

// a clock at fref on LINE, high first, for as long as the run lasts
`define CUEVA_REFERENCE(LINE) \
  forever begin \
    LINE = 1'b1; \
    #(0.5 / `CUEVA_FREF_HZ); \
    LINE = 1'b0; \
    #(0.5 / `CUEVA_FREF_HZ); \
  end

`endif
