// ------------------------------------------------------------------------------
// cueva_pll_tb.sv  closed-loop phase step from presets
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"

module cueva_pll_tb;

  logic       refclk = 1'b0;
  logic       en     = 1'b1;
  logic [4:0] t      = `RUN_CODE;
  logic       cal    = 1'b0;
  logic [1:0] lvl    = 2'b00;
  logic [4:0] b      = `RUN_BAND;
  logic [3:0] p      = `RUN_P;
  logic       s      = `RUN_S;
  logic       fb;
  integer     file;

  /* verilator lint_off PINCONNECTEMPTY */
  cueva_pll #(
    .START_V (`RUN_START_V)
  ) dut (
    .refclk  (refclk),
    .en      (en),
    .t       (t),
    .cal     (cal),
    .lvl     (lvl),
    .b       (b),
    .p       (p),
    .s       (s),
    .clk     (),
    .fb      (fb),
    .vctrl   ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // edge log
  initial begin
    file = $fopen("edges.txt", "w");
    if (file == 0) $fatal(1, "can't open edges.txt");
  end

  always @(posedge refclk) $fwrite(file, "ref %.15e\n", $realtime);
  always @(posedge fb)     $fwrite(file, "fb %.15e\n", $realtime);

  // reference, step_s after the first feedback edge
  initial begin
    @(posedge fb);
    #(`RUN_STEP_S);
    forever begin
      refclk = 1'b1;
      #(0.5 / `CUEVA_FREF_HZ);
      refclk = 1'b0;
      #(0.5 / `CUEVA_FREF_HZ);
    end
  end

  initial begin
    #(`RUN_STOP_S);
    $fwrite(file, "end %.15e\n", $realtime);
    $fclose(file);
    $finish;
  end

endmodule
