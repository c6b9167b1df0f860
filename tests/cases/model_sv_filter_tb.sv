// ------------------------------------------------------------------------------
// model_sv_filter_tb.sv  pump, filter and preset under static codes
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"
`include "cueva_parts.svh"

module model_sv_filter_tb;

  logic       up  = `RUN_UP;
  logic       dn  = `RUN_DN;
  logic [4:0] t   = `RUN_CODE;
  logic       cal = `RUN_CAL;
  logic [1:0] lvl = `RUN_LVL;
  real        vctrl;
  integer     k;

  `CUEVA_PUMP_FILTER(filter, `RUN_START_V, up, dn, t, cal, lvl, vctrl)

  `include "cueva_log.svh"

  // Samples fall between ticks, so each one reads the last tick's value
  // and not a value that changes in the same time step.
  initial begin
    #(0.5 * `CUEVA_TICK_S);
    for (k = 0; k < `RUN_SAMPLES; k = k + 1) begin
      #(`RUN_SAMPLE_S);
      log_value("vctrl", vctrl);
      log_value("node", filter.r[filter.Z]);
    end
    log_end();
  end

endmodule
