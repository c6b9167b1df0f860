// ------------------------------------------------------------------------------
// cueva_logic_tb.sv  CUEVA logic driving the loop model
// ------------------------------------------------------------------------------
`timescale 1s/1fs
`include "params.svh"
`include "run.svh"
`include "cueva_parts.svh"
`ifdef RUN_LATER
`include "later.svh"
`endif

// count window probes: the search and gain instances of cueva_ctrl
`define SEARCH_UNIT dut.search
`define GAIN_UNIT   dut.pump

module cueva_logic_tb;

  localparam real PERIOD = 1.0 / `CUEVA_FREF_HZ;
  localparam real SKEW   = PERIOD / 10.0;

  // mark kinds
  localparam integer RESET     = 1;
  localparam integer RELEASE   = 2;
  localparam integer LOCK      = 3;
  localparam integer UNLOCK    = 4;
  localparam integer FAIL      = 5;
  localparam integer ACTION    = 6;
  localparam integer REF_STOP  = 7;
  localparam integer REF_START = 8;
  localparam integer FINISH    = 9;

  logic        refclk  = 1'b0;
  logic        rst_n   = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'd0;
  logic [31:0] pwdata  = 32'd0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        en;
  logic        cal;
  logic [1:0]  lvl;
  logic [4:0]  b;
  logic [4:0]  t;
  logic [3:0]  p;
  logic        s;
  logic        locked;
  logic        fail;
  logic        open;
  logic        pd;
  logic        win;
  logic        late;
  logic        clk_valid;
  logic        model_fb;
  logic        logic_fb;
  real         vctrl;

  /* verilator lint_off PINCONNECTEMPTY */
  cueva_pll #(
    .START_V   (`RUN_START_V),
    .WINDOW_S  (`RUN_WINDOW_S)
  ) model (
    .refclk    (refclk),
    .en        (en),
    .t         (t),
    .cal       (cal),
    .lvl       (lvl),
    .b         (b),
    .p         (p),
    .s         (s),
    .open      (open),
    .clk       (),
    .clk_valid (clk_valid),
    .win       (win),
    .late      (late),
    .fb        (model_fb),
    .vctrl     (vctrl)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // pins that the analog top leaves undriven are tied low
  cueva_ctrl dut (
    .refclk    (refclk),
    .fb        (logic_fb),
    .rst_n     (rst_n),
    .win       (`RUN_TIE_WIN ? 1'b0 : win),
    .late      (`RUN_TIE_LATE ? 1'b0 : late),
    .clk_valid (`RUN_TIE_VALID ? 1'b0 : clk_valid),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .prdata  (prdata),
    .pready  (pready),
    .pslverr (pslverr),
    .en      (en),
    .cal     (cal),
    .lvl     (lvl),
    .b       (b),
    .t       (t),
    .p       (p),
    .s       (s),
    .locked  (locked),
    .fail    (fail),
    .open    (open),
    .pd      (pd)
  );

  `include "cueva_log.svh"

  // ------------------------------------------------------------------------------
  // Feedback
  // ------------------------------------------------------------------------------
  // The PFD and the logic share the model's feedback line, so an edge added,
  // masked or driven by the testbench reaches both, as it would on the chip.
  logic direct    = 1'b0;
  logic direct_fb = 1'b0;
  logic open_fb   = 1'b0;
  logic open_loop;

  assign open_loop = `RUN_OPEN_ERROR != 0.0 && en === 1'b1;
  assign logic_fb  = model_fb;

  always @(direct or direct_fb or open_loop or open_fb) begin
    model.fb_free   = direct || open_loop;
    model.fb_source = direct ? direct_fb : open_fb;
  end

  // edges added after, or masked from, the divider's own output
  task automatic add_fb_edges(input integer count);
    repeat (count) begin
      @(negedge model.fb_div);
      #(PERIOD / 8.0);
      model.fb_extra = 1'b1;
      #(PERIOD / 16.0);
      model.fb_extra = 1'b0;
    end
  endtask

  task automatic mask_fb_edges(input integer count);
    @(negedge model.fb_div);
    model.fb_mask = 1'b1;
    repeat (count) @(posedge model.fb_div);
    @(negedge model.fb_div);
    model.fb_mask = 1'b0;
  endtask

  // ------------------------------------------------------------------------------
  // Reference
  // ------------------------------------------------------------------------------
  real    stop_for  = 0.0;
  integer cycles    = 0;
  realtime last_ref = 0.0;

  initial forever begin
    refclk   = 1'b1;
    last_ref = $realtime;
    #(PERIOD / 2.0);
    refclk = 1'b0;
    #(PERIOD / 2.0);
    if (stop_for > 0.0) begin
      mark(REF_STOP);
      #(stop_for);
      stop_for = 0.0;
      mark(REF_START);
    end
  end

  always @(posedge refclk) if (rst_n) cycles = cycles + 1;

  // ------------------------------------------------------------------------------
  // Figures between marks
  // ------------------------------------------------------------------------------
  // The extremes sit in a real array, which Icarus reads faster than a real
  // variable, since vctrl moves at every model tick.
  localparam int NOW  = 0;
  localparam int LOW  = 1;
  localparam int HIGH = 2;
  real span [0:2] = '{0.0, 1e9, -1e9};

  always @(vctrl) begin
    span[NOW] = vctrl;
    if (span[NOW] < span[LOW])  span[LOW]  = span[NOW];
    if (span[NOW] > span[HIGH]) span[HIGH] = span[NOW];
  end

  // largest PFD pair difference, either sign
  real pair_peak = 0.0;

  always @(model.pfd.difference)
    if (model.pfd.difference > pair_peak || -model.pfd.difference > pair_peak)
      pair_peak = model.pfd.difference > 0.0 ? model.pfd.difference : -model.pfd.difference;

  // Each mark closes a span: vctrl's extremes, the spine's fastest cycle and
  // the largest pair difference since the mark before.
  task automatic mark(input integer kind);
    log_value("mark_time", $realtime);
    log_value("mark_kind", kind);
    log_value("span_min", span[LOW] > span[HIGH] ? vctrl : span[LOW]);
    log_value("span_max", span[LOW] > span[HIGH] ? vctrl : span[HIGH]);
    log_value("spine_max_hz", model.spine.r[model.spine.FASTEST]);
    log_value("spine_at", model.spine.r[model.spine.AT]);
    log_value("spine_cycles", model.spine.r[model.spine.CYCLES]);
    log_value("pair_peak", pair_peak);
    span[LOW]  = vctrl;
    span[HIGH] = vctrl;
    pair_peak  = 0.0;
    model.spine.restart();
  endtask

  // ------------------------------------------------------------------------------
  // Events
  // ------------------------------------------------------------------------------
  integer  releases = 0;
  integer  locks    = 0;
  integer  losses   = 0;
  integer  lost_fb  = 0;

  always @(posedge en)      begin releases = releases + 1; mark(RELEASE); end
  always @(posedge locked)  begin locks = locks + 1; mark(LOCK); end
  always @(negedge locked)  if (rst_n) begin losses = losses + 1; mark(UNLOCK); end
  always @(negedge en)      if (rst_n) log_value("en_fall", $realtime);
  always @(posedge fail)    mark(FAIL);
  always @(posedge cal)     if (rst_n) log_value("cal_rise", $realtime);
  always @(negedge clk_valid) log_value("gate_close", $realtime);

  // feedback edges after the first missing reference edge, while the reference is stopped
  always @(posedge model_fb)
    if (stop_for > 0.0 && $realtime > last_ref + PERIOD) lost_fb = lost_fb + 1;
  always @(negedge locked)
    if (stop_for > 0.0) log_value("lost_fb_edges", lost_fb);

  // count windows
  // A window closes on the reference edge at which its module's timer reaches
  // LAST, and the count at that edge is the module's combinational total.
  // Search steps 1 to 3 are its trial, here and above counts, and gain steps
  // 1 and 2 its 0.3 vdd and 0.7 vdd counts.
  task automatic log_window(input logic [4:0] band, input logic [1:0] level, input integer length,
                            input logic [10:0] count);
    log_value("window_start", $realtime - length * PERIOD);
    log_value("window_band", band);
    log_value("window_lvl", level);
    log_value("window_cycles", length);
    log_value("window_count", count);
  endtask

  always @(posedge refclk) begin
    if (`SEARCH_UNIT.run === 1'b1 && `SEARCH_UNIT.step >= 1 && `SEARCH_UNIT.step <= 3 && `SEARCH_UNIT.timer == `SEARCH_UNIT.LAST)
      log_window(`SEARCH_UNIT.code, 2'b00, `SEARCH_UNIT.WINDOW, `SEARCH_UNIT.total);
    if (`GAIN_UNIT.run === 1'b1 && (`GAIN_UNIT.step == 1 || `GAIN_UNIT.step == 2) && `GAIN_UNIT.timer == `GAIN_UNIT.LAST)
      log_window(`GAIN_UNIT.code, `GAIN_UNIT.lvl, `GAIN_UNIT.WINDOW, `GAIN_UNIT.total);
  end

  // ------------------------------------------------------------------------------
  // APB
  // ------------------------------------------------------------------------------
  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data,
                     output logic [31:0] read, output logic error);
    @(posedge refclk);
    #(SKEW);
    psel    = 1'b1;
    pwrite  = write;
    paddr   = address;
    pwdata  = data;
    @(posedge refclk);
    #(SKEW);
    penable = 1'b1;
    @(posedge refclk);
    while (pready !== 1'b1) @(posedge refclk);
    read  = prdata;
    error = pslverr;
    #(SKEW);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic write_word(input logic [7:0] address, input logic [31:0] data, output logic error);
    logic [31:0] ignored;
    apb(1'b1, address, data, ignored, error);
  endtask

  task automatic read_word(input string name, input logic [7:0] address);
    logic [31:0] word;
    logic        error;
    apb(1'b0, address, 32'd0, word, error);
    log_value(name, word);
  endtask

  // ------------------------------------------------------------------------------
  // Count error in the first 0.7 vdd window
  // ------------------------------------------------------------------------------
  initial if (`RUN_COUNT_ERROR != 0) begin
    wait (rst_n === 1'b1 && cal === 1'b1 && lvl === 2'b10);
    repeat (`RUN_INJECT_AFTER) @(posedge refclk);
    log_value("inject_time", $realtime);
    if (`RUN_COUNT_ERROR > 0) add_fb_edges(`RUN_COUNT_ERROR);
    else                      mask_fb_edges(0 - (`RUN_COUNT_ERROR));
  end

  // ------------------------------------------------------------------------------
  // Two band moves
  // ------------------------------------------------------------------------------
  // Edges added to the first 0.3 vdd count make the margin check move the band
  // one code slower, and edges masked from the next 0.7 vdd count move it back,
  // so calibration ends in its own band after two moves.
  initial if (`RUN_MOVE_EDGES > 0) begin
    wait (rst_n === 1'b1 && cal === 1'b1 && lvl === 2'b01);
    repeat (`RUN_INJECT_AFTER) @(posedge refclk);
    log_value("inject_time", $realtime);
    add_fb_edges(`RUN_MOVE_EDGES);
    wait (lvl === 2'b10);
    wait (lvl === 2'b01);
    wait (lvl === 2'b10);
    repeat (`RUN_INJECT_AFTER) @(posedge refclk);
    log_value("inject_time", $realtime);
    mask_fb_edges(`RUN_MOVE_EDGES);
  end

  // ------------------------------------------------------------------------------
  // Feedback driven by the testbench
  // ------------------------------------------------------------------------------
  real fb_period = PERIOD;
  integer seed   = `RUN_SEED;

  initial if (`RUN_FB_DIRECT) begin
    realtime base;
    integer  index;
    real     jitter;

    wait (releases > 0);
    @(posedge refclk);
    base   = $realtime;
    index  = 0;
    direct = 1'b1;
    forever begin
      real period;
      period = fb_period;
      index  = index + 1;
      jitter = `RUN_JITTER_S * $dist_uniform(seed, -1000000, 1000000) / 1000000.0;
      #(base + index * period + jitter - $realtime);
      direct_fb = 1'b1;
      #(period / 2.0);
      direct_fb = 1'b0;
      if (period != fb_period) begin
        base  = base + index * period;
        index = 0;
      end
    end
  end

  // ------------------------------------------------------------------------------
  // Open loop
  // ------------------------------------------------------------------------------
  // While en is high the logic sees a free-running clock RUN_OPEN_ERROR off
  // the reference in place of the model's feedback, as a loop with a dead pump
  // would give, and the calibration counts still come from the model's ring.
  initial if (`RUN_OPEN_ERROR != 0.0)
    forever #(PERIOD / (1.0 + `RUN_OPEN_ERROR) / 2.0) open_fb = ~open_fb;

  // ------------------------------------------------------------------------------
  // Release phase
  // ------------------------------------------------------------------------------
  // The divider's count is set at release, so the next feedback edge comes
  // RUN_RELEASE_COUNT ring cycles early against the free-running count.
  initial if (`RUN_RELEASE_COUNT >= 0) begin
    wait (releases > 0);
    log_value("release_count", `RUN_RELEASE_COUNT);
    model.div.count = `RUN_RELEASE_COUNT;
  end

  // ------------------------------------------------------------------------------
  // Supply step
  // ------------------------------------------------------------------------------
  // supply.txt holds one line a sample, the time to the next sample and the
  // ring's frequency change as a share, from the measured transfer of vdd.
  task automatic supply_step;
    integer handle;
    integer read;
    real    span_s;
    real    share;

    handle = $fopen("supply.txt", "r");
    if (handle == 0) $fatal(1, "can't open supply.txt");
    read = $fscanf(handle, "%f %f\n", span_s, share);
    while (read == 2) begin
      model.osc.hook[model.osc.DRIFT] = 1.0 + share;
      #(span_s);
      read = $fscanf(handle, "%f %f\n", span_s, share);
    end
    $fclose(handle);
  endtask

  // ------------------------------------------------------------------------------
  // Action after lock
  // ------------------------------------------------------------------------------
  task automatic act;
    logic        error;
    logic [3:0]  p_before;
    logic        s_before;

    mark(ACTION);
    if (`RUN_DRIFT != 1.0)
      fork
        for (int step = 1; step <= `RUN_DRIFT_RAMP; step++) begin
          model.osc.hook[model.osc.DRIFT] = 1.0 + (`RUN_DRIFT - 1.0) * step / `RUN_DRIFT_RAMP;
          @(posedge refclk);
        end
      join_none
    if (`RUN_STOP_S > 0.0) begin
      @(negedge refclk);
      stop_for = `RUN_STOP_S;
      @(posedge refclk);
    end
    if (`RUN_FB_ERROR != 0.0)
      fb_period = PERIOD / (1.0 + `RUN_FB_ERROR);

    // one feedback edge added or removed on the shared feedback line
    // An added edge comes SLIP_AT of a reference period after the line's
    // rising edge, which must fall in its low half.
    if (`RUN_SLIP > 0) begin
      @(posedge model.fb_div);
      #(`RUN_SLIP_AT * PERIOD);
      log_value("slip_time", $realtime);
      model.fb_extra = 1'b1;
      #(PERIOD / 16.0);
      model.fb_extra = 1'b0;
    end
    if (`RUN_SLIP < 0) begin
      @(negedge model.fb_div);
      model.fb_mask = 1'b1;
      @(posedge model.fb_div);
      log_value("slip_time", $realtime);
      @(negedge model.fb_div);
      model.fb_mask = 1'b0;
    end

    // one reference edge added or removed at the PFD alone, the logic's clock untouched
    if (`RUN_REF_SLIP > 0) begin
      @(posedge refclk);
      #(`RUN_SLIP_AT * PERIOD);
      log_value("slip_time", $realtime);
      model.ref_extra = 1'b1;
      #(PERIOD / 16.0);
      model.ref_extra = 1'b0;
    end
    if (`RUN_REF_SLIP < 0) begin
      @(negedge refclk);
      model.ref_mask = 1'b1;
      @(posedge refclk);
      log_value("slip_time", $realtime);
      @(negedge refclk);
      model.ref_mask = 1'b0;
    end

    // supply step, as the ring's frequency share that it gives over time
    if (`RUN_SUPPLY) begin
      log_value("supply_time", $realtime);
      fork
        supply_step();
      join_none
    end
`ifdef RUN_LATER
    model.osc.later_fit = `LATER_FIT;
    fork
      for (int step = 1; step <= `RUN_DRIFT_RAMP; step++) begin
        model.osc.hook[model.osc.LATER_SHARE] = 1.0 * step / `RUN_DRIFT_RAMP;
        @(posedge refclk);
      end
    join_none
`endif
    if (`RUN_REFUSED_WRITE >= 0) begin
      p_before = p;
      s_before = s;
      write_word(`RUN_REFUSED_ADDRESS, `RUN_REFUSED_WRITE, error);
      log_value("write_error", error);
      log_value("p_before", p_before);
      log_value("s_before", s_before);
      repeat (4) @(posedge refclk);
      log_value("p_after", p);
      log_value("s_after", s);
      read_word("status_after_write", 8'h08);
      read_word("ratio_after_write", 8'h00);
      read_word("override_after_write", 8'h04);
      read_word("result_after_write", 8'h0C);
    end
  endtask

  // ------------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------------
  initial begin : main
    logic   error;
    integer start;
    integer settled;

    // reset and channel
    repeat (`RUN_RESET_CYCLES) @(posedge refclk);
    @(negedge refclk);
    rst_n = 1'b1;
    mark(RESET);
    write_word(8'h00, `RUN_RATIO, error);
    log_value("ratio_error", error);
    if (`RUN_OVERRIDE >= 0) begin
      write_word(8'h04, `RUN_OVERRIDE, error);
      log_value("override_error", error);
    end

    // action at a fixed cycle
    if (`RUN_ACTION_AT >= 0) begin
      while (cycles < `RUN_ACTION_AT) @(posedge refclk);
      act();
      repeat (`RUN_HOLD_CYCLES) @(posedge refclk);
    end

    // calibration and acquisition
    while (`RUN_ACTION_AT < 0 && locks == 0 && !fail && cycles < `RUN_LIMIT_CYCLES
           && !(`RUN_UNTIL_RELEASE && releases > 0))
      @(posedge refclk);
    if (fail) repeat (`RUN_FAIL_HOLD) @(posedge refclk);

    // action and what follows it
    if (`RUN_ACTION_AT < 0 && locks > 0 && !`RUN_UNTIL_RELEASE && !fail) begin
      repeat (`RUN_ACTION_DELAY) @(posedge refclk);
      if (locked) begin
        act();
        start   = cycles;
        settled = 0;
        while (cycles - start < `RUN_AFTER_LIMIT && !fail) begin
          @(posedge refclk);
          if (locked) settled = settled + 1;
          else        settled = 0;
          if (losses == 0 && cycles - start >= `RUN_HOLD_CYCLES) break;
          if (losses > 0 && !`RUN_RELOCK) begin
            repeat (`RUN_FAIL_HOLD) @(posedge refclk);
            break;
          end
          if (losses > 0 && `RUN_RELOCK && settled >= `RUN_RELOCK_HOLD) break;
        end
      end
    end

    // read back
    if (stop_for > 0.0) wait (stop_for == 0.0);
    log_value("out_en", en);
    log_value("out_cal", cal);
    log_value("out_p", p);
    log_value("out_s", s);
    log_value("out_b", b);
    log_value("out_t", t);
    log_value("out_locked", locked);
    log_value("out_fail", fail);
    log_value("out_open", open);
    log_value("out_pd", pd);
    log_value("out_valid", clk_valid);
    log_value("end_cycles", cycles);
    read_word("read_ratio", 8'h00);
    read_word("read_status", 8'h08);
    read_word("read_result", 8'h0C);
    read_word("read_counts", 8'h10);
    read_word("read_search", 8'h14);
    mark(FINISH);
    log_end();
  end

endmodule
