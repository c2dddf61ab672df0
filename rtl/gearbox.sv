// Word gearbox

module gearbox (
  input  logic         clk250,
  input  logic         rst_n,
  input  logic [63:0]  word64,
  output logic         clk_word,
  output logic [127:0] word128,
  output logic         word_strobe
);

  logic [63:0] captured;
  logic [63:0] earlier;
  logic        phase;

  // Pair two clk250 words, the earlier one in the low half
  always_ff @(posedge clk250 or negedge rst_n) begin
    if (!rst_n) begin
      captured <= '0;
      earlier  <= '0;
      word128  <= '0;
      phase    <= 1'b0;
    end else begin
      captured <= word64;
      phase    <= ~phase;
      if (phase) word128 <= {captured, earlier};
      else earlier <= captured;
    end
  end

  // word128 changes as clk_word falls, so it is stable around every rising edge of clk_word
  assign clk_word    = phase;
  assign word_strobe = ~phase;

endmodule
