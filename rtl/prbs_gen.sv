// PRBS generator

module prbs_gen (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         long_pattern,
  output logic [127:0] word
);

  logic [30:0]  history;
  logic         pattern;
  logic [127:0] next_word;

  prbs_next u_next (
    .history      (history),
    .long_pattern (pattern),
    .word         (next_word)
  );

  // Restart from the all-ones seed whenever the pattern changes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '1;
      pattern <= 1'b0;
      word    <= '0;
    end else if (long_pattern != pattern) begin
      history <= '1;
      pattern <= long_pattern;
    end else if (enable) begin
      word    <= next_word;
      history <= next_word[127:97];
    end
  end

endmodule
