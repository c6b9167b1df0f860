// ------------------------------------------------------------------------------
// model_sv_pfd_tb.sv  PFD pulses for a fixed feedback offset
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"

module model_sv_pfd_tb;

  logic   refclk = 1'b0;
  logic   fb     = 1'b0;
  logic   en     = `RUN_EN;
  logic   up;
  logic   dn;
  integer file;

  cueva_pfd #(
    .RESET_S (`CUEVA_RESET_S)
  ) pfd (
    .refclk  (refclk),
    .fb      (fb),
    .en      (en),
    .up      (up),
    .dn      (dn)
  );

  initial begin
    file = $fopen("edges.txt", "w");
    if (file == 0) $fatal(1, "can't open edges.txt");
    #(`RUN_STOP_S);
    $fwrite(file, "end %.15e\n", $realtime);
    $fclose(file);
    $finish;
  end

  // feedback OFFSET_S after the reference, negative for early
  initial begin
    #(`RUN_FIRST_S);
    forever begin
      refclk = 1'b1;
      #(0.5 / `CUEVA_FREF_HZ);
      refclk = 1'b0;
      #(0.5 / `CUEVA_FREF_HZ);
    end
  end

  initial begin
    #(`RUN_FIRST_S + `RUN_OFFSET_S);
    forever begin
      fb = 1'b1;
      #(0.5 / `CUEVA_FREF_HZ);
      fb = 1'b0;
      #(0.5 / `CUEVA_FREF_HZ);
    end
  end

  always @(posedge refclk) $fwrite(file, "ref %.15e\n", $realtime);
  always @(posedge up)     $fwrite(file, "up_rise %.15e\n", $realtime);
  always @(negedge up)     $fwrite(file, "up_fall %.15e\n", $realtime);
  always @(posedge dn)     $fwrite(file, "dn_rise %.15e\n", $realtime);
  always @(negedge dn)     $fwrite(file, "dn_fall %.15e\n", $realtime);

endmodule
