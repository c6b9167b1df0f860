// ------------------------------------------------------------------------------
// cueva_pll.sv  CUEVA loop model with the chip's code ports
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"

// ref is a keyword in SystemVerilog, so the reference pin is refclk here.
module cueva_pll #(
  parameter real     START_V       // vctrl and the R-C1 node at time 0
) (
  input  logic       refclk,
  input  logic       en,
  input  logic [4:0] t,
  input  logic       cal,
  input  logic [1:0] lvl,
  input  logic [4:0] b,
  input  logic [3:0] p,
  input  logic       s,
  output logic       clk,
  output logic       fb,
  output real        vctrl
);

  logic up;
  logic dn;

  cueva_pfd #(
    .RESET_S      (`CUEVA_RESET_S)
  ) pfd (
    .refclk       (refclk),
    .fb           (fb),
    .en           (en),
    .up           (up),
    .dn           (dn)
  );

  cueva_pump_filter #(
    .TICK_S       (`CUEVA_TICK_S),
    .UP_A         (`CUEVA_UP_A),
    .DN_A         (`CUEVA_DN_A),
    .LEAK_A       (`CUEVA_LEAK_A),
    .R_OHM        (`CUEVA_R_OHM),
    .C1_F         (`CUEVA_C1_F),
    .C2_F         (`CUEVA_C2_F),
    .PRESET_OHM   (`CUEVA_PRESET_OHM),
    .LEVEL_LOW_V  (`CUEVA_LEVEL_LOW_V),
    .LEVEL_MID_V  (`CUEVA_LEVEL_MID_V),
    .LEVEL_HIGH_V (`CUEVA_LEVEL_HIGH_V),
    .START_V      (START_V)
  ) pump_filter (
    .up           (up),
    .dn           (dn),
    .t            (t),
    .cal          (cal),
    .lvl          (lvl),
    .vctrl        (vctrl)
  );

  cueva_osc #(
    .VDD          (`CUEVA_VDD),
    .TICK_S       (`CUEVA_TICK_S),
    .FLOOR_HZ     (`CUEVA_FLOOR_HZ),
    .FIT          (`CUEVA_FIT)
  ) osc (
    .vctrl        (vctrl),
    .band         (b),
    .clk          (clk)
  );

  cueva_div #(
    .DELAY_S      (`CUEVA_DIV_DELAY_S),
    .F_MAX_HZ     (`CUEVA_DIV_F_MAX_HZ)
  ) div (
    .clk          (clk),
    .p            (p),
    .s            (s),
    .fb           (fb)
  );

endmodule
