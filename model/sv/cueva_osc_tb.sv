// ------------------------------------------------------------------------------
// cueva_osc_tb.sv  free-running ring at a fixed vctrl
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"

module cueva_osc_tb;

  real        vctrl = `RUN_VCTRL_V;
  logic [4:0] band  = `RUN_BAND;
  logic       clk;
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

  initial begin
    file = $fopen("edges.txt", "w");
    if (file == 0) $fatal(1, "can't open edges.txt");
    #(`RUN_STOP_S);
    $fwrite(file, "end %.15e\n", $realtime);
    $fclose(file);
    $finish;
  end

  always @(posedge clk) $fwrite(file, "clk %.15e\n", $realtime);

endmodule
