// Lane registers

module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  addr,
  input  logic [31:0] wdata,
  input  logic        we,
  output logic [31:0] rdata,
  output logic        enable,
  output logic        idle_request,
  output logic        long_pattern,
  output logic        loopback,
  output logic        clear_counters,
  output logic        freq_force,
  output logic        boost_force,
  output logic [1:0]  force_band,
  output logic [7:0]  force_dac,
  output logic [2:0]  force_boost,
  input  logic [2:0]  state,
  input  logic        ready,
  input  logic        facq_timeout,
  input  logic        clk_dead,
  input  logic        ctle_timeout,
  input  logic        seq_timeout,
  input  logic        range_end,
  input  logic        aligned,
  input  logic [1:0]  band,
  input  logic [7:0]  dac,
  input  logic [2:0]  boost,
  input  logic [13:0] last_count,
  input  logic [13:0] best_count,
  input  logic [31:0] errors,
  input  logic [31:0] words,
  input  logic [7:0]  clean
);

  localparam logic [7:0] CONTROL  = 8'h00;
  localparam logic [7:0] OVERRIDE = 8'h01;
  localparam logic [7:0] CODES    = 8'h02;
  localparam logic [7:0] STATUS   = 8'h03;
  localparam logic [7:0] COUNT    = 8'h04;
  localparam logic [7:0] ERRORS   = 8'h05;
  localparam logic [7:0] WORDS    = 8'h06;
  localparam logic [7:0] CLEAN    = 8'h07;

  logic unused_wdata;

  assign unused_wdata = ^{wdata[29:19], wdata[15:10]};

  // Write the control and override registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      idle_request   <= 1'b0;
      long_pattern   <= 1'b0;
      loopback       <= 1'b0;
      clear_counters <= 1'b0;
      freq_force     <= 1'b0;
      boost_force    <= 1'b0;
      force_band     <= '0;
      force_dac      <= 8'd128;
      force_boost    <= '0;
    end else begin
      clear_counters <= we && addr == CONTROL && wdata[4];

      // Take a write that clears the counters as the clear alone, so that it keeps the lane running
      if (we && addr == CONTROL && !wdata[4]) begin
        enable       <= wdata[0];
        idle_request <= wdata[1];
        long_pattern <= wdata[2];
        loopback     <= wdata[3];
      end
      if (we && addr == OVERRIDE) begin
        force_dac   <= wdata[7:0];
        force_band  <= wdata[9:8];
        force_boost <= wdata[18:16];
        boost_force <= wdata[30];
        freq_force  <= wdata[31];
      end
    end
  end

  // Read back without a wait cycle
  always_comb begin
    case (addr)
      CONTROL:  rdata = {28'b0, loopback, long_pattern, idle_request, enable};
      OVERRIDE: rdata = {freq_force, boost_force, 11'b0, force_boost, 6'b0, force_band, force_dac};
      CODES:    rdata = {13'b0, boost, 6'b0, band, dac};
      STATUS:   rdata = {21'b0, range_end, aligned, seq_timeout, ctle_timeout, clk_dead, facq_timeout, ready, 1'b0, state};
      COUNT:    rdata = {2'b0, best_count, 2'b0, last_count};
      ERRORS:   rdata = errors;
      WORDS:    rdata = words;
      CLEAN:    rdata = {24'b0, clean};
      default:  rdata = '0;
    endcase
  end

endmodule
