// ------------------------------------------------------------------------------
// model_sv_unknown_tb.sv  testbench naming a module that does not exist
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"

module model_sv_unknown_tb;

  cueva_absent absent ();

endmodule
