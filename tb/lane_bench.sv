// Lane logic testbench harness

module lane_bench;

  logic         ref_clk = 1'b0;
  logic         clk250 = 1'b0;
  logic         clk250_run = 1'b0;
  logic [31:0]  clk250_half_fs = 32'd2000000;
  logic         rst_n;
  logic [63:0]  word64;
  logic [7:0]   addr;
  logic [31:0]  wdata;
  logic         we;

  logic [1:0]   band;
  logic [7:0]   dac;
  logic [2:0]   boost;
  logic         pd;
  logic         rst_en;
  logic         clr;
  logic         rstb;
  logic         clk_word;
  logic [127:0] word128;
  logic [31:0]  rdata;
  logic         ready;

  lane_ctrl lane (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .clk250   (clk250),
    .word64   (word64),
    .band     (band),
    .dac      (dac),
    .boost    (boost),
    .pd       (pd),
    .rst_en   (rst_en),
    .clr      (clr),
    .rstb     (rstb),
    .clk_word (clk_word),
    .word128  (word128),
    .addr     (addr),
    .wdata    (wdata),
    .we       (we),
    .rdata    (rdata),
    .ready    (ready)
  );

  // Run the 125 MHz reference
  always #4 ref_clk = ~ref_clk;

  // Run clk250 at the half period that the plant sets, and hold it while the plant stops it
  always begin
    wait (clk250_run === 1'b1);
    #(clk250_half_fs * 1.0e-6);
    clk250 = ~clk250;
  end

endmodule
