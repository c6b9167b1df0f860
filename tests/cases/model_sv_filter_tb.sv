// ------------------------------------------------------------------------------
// model_sv_filter_tb.sv  pump, filter and preset under static codes
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"

module model_sv_filter_tb;

  logic       up  = `RUN_UP;
  logic       dn  = `RUN_DN;
  logic [4:0] t   = `RUN_CODE;
  logic       cal = `RUN_CAL;
  logic [1:0] lvl = `RUN_LVL;
  real        vctrl;
  integer     file;
  integer     k;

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
    .START_V      (`RUN_START_V)
  ) filter (
    .up           (up),
    .dn           (dn),
    .t            (t),
    .cal          (cal),
    .lvl          (lvl),
    .vctrl        (vctrl)
  );

  // Samples fall between ticks, so each one reads the last tick's value
  // and not a value that changes in the same time step.
  initial begin
    file = $fopen("edges.txt", "w");
    if (file == 0) $fatal(1, "can't open edges.txt");
    #(0.5 * `CUEVA_TICK_S);
    for (k = 0; k < `RUN_SAMPLES; k = k + 1) begin
      #(`RUN_SAMPLE_S);
      $fwrite(file, "vctrl %.15e\n", vctrl);
      $fwrite(file, "node %.15e\n", filter.z);
    end
    $fwrite(file, "end %.15e\n", $realtime);
    $fclose(file);
    $finish;
  end

endmodule
