// ------------------------------------------------------------------------------
// model_sv_fatal_tb.sv  testbench that stops with a fatal error
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"

module model_sv_fatal_tb;

  integer file;

  initial begin
    file = $fopen("edges.txt", "w");
    $fwrite(file, "clk %.15e\n", $realtime);
    #(`RUN_STOP_S);
    $fatal(1, "stopped before the end line");
  end

endmodule
