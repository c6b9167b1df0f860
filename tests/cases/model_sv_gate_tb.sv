// ------------------------------------------------------------------------------
// model_sv_gate_tb.sv  output gate and spine monitor on a steady clock
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"

module model_sv_gate_tb;

  logic   clk  = 1'b0;
  logic   open = 1'b0;
  logic   win  = 1'b0;
  logic   clkg;
  logic   valid;

  cueva_gate gate (.clk(clk), .open(open), .win(win), .clkg(clkg), .valid(valid));
  cueva_spine spine (.clk(clkg));

  `include "cueva_log.svh"

  // clock of PERIOD_S, with cycle SHORT_AT (the first is 0) SHORT_S long
  initial begin
    integer cycle;
    cycle = 0;
    forever begin
      real period;
      period = cycle == `RUN_SHORT_AT ? `RUN_SHORT_S : `RUN_PERIOD_S;
      clk = 1'b1;
      #(period / 2.0);
      clk = 1'b0;
      #(period / 2.0);
      cycle = cycle + 1;
    end
  end

  // open and win each change at times that fall inside high and low phases
  initial begin
    #(`RUN_OPEN_S)       open = 1'b1;
    #(`RUN_WIN_S)        win  = 1'b1;
    #(`RUN_WIN_LOW_S)    win  = 1'b0;
    #(`RUN_WIN_AGAIN_S)  win  = 1'b1;
  end

  always @(posedge clkg) log_value("rise", $realtime);
  always @(negedge clkg) log_value("fall", $realtime);

  initial begin
    #(`RUN_STOP_S);
    log_value("fastest", spine.r[spine.FASTEST]);
    log_value("fastest_at", spine.r[spine.AT]);
    log_value("cycles", spine.r[spine.CYCLES]);
    log_end();
  end

endmodule
