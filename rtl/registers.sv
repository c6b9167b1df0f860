// ------------------------------------------------------------------------------
// registers.sv  APB3 control and status registers
// ------------------------------------------------------------------------------
module registers (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic [3:0]  p,
  output logic        s,
  output logic        band_en,
  output logic [4:0]  band_override,
  output logic        trim_en,
  output logic [4:0]  trim_override,
  output logic        restart,
  output logic        pd,
  input  logic        locked,
  input  logic        fail,
  input  logic        busy,
  input  logic [1:0]  tries,
  input  logic        clk_valid,
  input  logic        win,
  input  logic        late,
  input  logic [3:0]  state,
  input  logic [4:0]  band,
  input  logic [4:0]  trim,
  input  logic [1:0]  moves,
  input  logic [10:0] c3,
  input  logic [10:0] c7,
  input  logic [10:0] search_count,
  input  logic [4:0]  search_band
);

  localparam logic [7:0] RATIO    = 8'h00;
  localparam logic [7:0] OVERRIDE = 8'h04;
  localparam logic [7:0] STATUS   = 8'h08;
  localparam logic [7:0] RESULT   = 8'h0c;
  localparam logic [7:0] COUNTS   = 8'h10;
  localparam logic [7:0] SEARCH   = 8'h14;
  localparam logic [7:0] CONTROL  = 8'h18;

  logic        ratio_error;
  logic        setup;
  logic        access;
  logic        ratio_refused;
  logic        override_refused;
  logic [31:0] read_value;

  // transfer phases
  assign setup   = psel && !penable;
  assign access  = psel && penable;
  assign pready  = 1'b1;

  // N = 2P + S must lie in 10..20
  assign ratio_refused = pwdata[3:0] < 4'd5 || pwdata[3:0] > 4'd10 || (pwdata[3:0] == 4'd10 && pwdata[4]);

  // trim 0 leaves the pump off and the loop open
  assign override_refused = pwdata[13] && pwdata[12:8] == 5'd0;

  // read data
  always_comb begin
    case (paddr)
      RATIO:    read_value = {27'b0, s, p};
      OVERRIDE: read_value = {18'b0, trim_en, trim_override, 2'b0, band_en, band_override};
      STATUS:   read_value = {18'b0, late, win, state, 1'b0, clk_valid, tries, busy, ratio_error, fail, locked};
      RESULT:   read_value = {14'b0, moves, 3'b0, trim, 3'b0, band};
      COUNTS:   read_value = {5'b0, c7, 5'b0, c3};
      SEARCH:   read_value = {11'b0, search_band, 5'b0, search_count};
      CONTROL:  read_value = {31'b0, pd};
      default:  read_value = '0;
    endcase
  end

  // Read data and the error are registered in the setup phase, so both are
  // stable through the access phase with no wait state.
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else begin
      pslverr <= setup && pwrite && ((paddr == RATIO && ratio_refused) || (paddr == OVERRIDE && override_refused));
      if (setup) prdata <= pwrite ? '0 : read_value;
    end
  end

  // writes
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      p             <= 4'd10;
      s             <= 1'b0;
      band_en       <= 1'b0;
      band_override <= '0;
      trim_en       <= 1'b0;
      trim_override <= '0;
      ratio_error   <= 1'b0;
      restart       <= 1'b0;
      pd            <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (access && pwrite && paddr == RATIO) begin
        if (ratio_refused) begin
          ratio_error <= 1'b1;
        end else begin
          p           <= pwdata[3:0];
          s           <= pwdata[4];
          ratio_error <= 1'b0;
          restart     <= 1'b1;
        end
      end
      if (access && pwrite && paddr == OVERRIDE && !override_refused) begin
        band_override <= pwdata[4:0];
        band_en       <= pwdata[5];
        trim_override <= pwdata[12:8];
        trim_en       <= pwdata[13];
        restart       <= 1'b1;
      end
      if (access && pwrite && paddr == CONTROL) pd <= pwdata[0];
    end
  end

endmodule
