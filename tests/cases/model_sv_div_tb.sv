// ------------------------------------------------------------------------------
// model_sv_div_tb.sv  free-running ring into the feedback divider
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"

module model_sv_div_tb;

  real        vctrl = `RUN_VCTRL_V;
  logic [4:0] band  = `RUN_BAND;
  logic [3:0] p     = `RUN_P;
  logic       s     = `RUN_S;
  logic       clk;
  logic       fb;
  integer     file;

  cueva_osc #(
    .VDD      (`CUEVA_VDD),
    .TICK_S   (`CUEVA_TICK_S),
    .FLOOR_HZ (`CUEVA_FLOOR_HZ),
    .FIT      (`CUEVA_FIT)
  ) osc (
    .vctrl    (vctrl),
    .band     (band),
    .clk      (clk)
  );

  cueva_div #(
    .DELAY_S  (`CUEVA_DIV_DELAY_S),
    .F_MAX_HZ (`CUEVA_DIV_F_MAX_HZ)
  ) div (
    .clk      (clk),
    .p        (p),
    .s        (s),
    .fb       (fb)
  );

  initial begin
    file = $fopen("edges.txt", "w");
    if (file == 0) $fatal(1, "can't open edges.txt");
    #(`RUN_STOP_S);
    $fwrite(file, "end %.15e\n", $realtime);
    $fclose(file);
    $finish;
  end

  always @(posedge clk) $fwrite(file, "clk %.15e\n", $realtime);
  always @(posedge fb)  $fwrite(file, "fb %.15e\n", $realtime);

endmodule
