// Self-aligning PRBS checker

module prbs_check #(
  parameter int LOSS_ERRORS = 16
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         long_pattern,
  input  logic [127:0] data,
  input  logic         clear,
  output logic         aligned,
  output logic [31:0]  error_count,
  output logic [31:0]  word_count
);

  logic [30:0]  history;
  logic         pattern;
  logic         seeded;
  logic [127:0] predicted;
  logic [127:0] mismatch;
  logic [30:0]  data_tail;
  logic [30:0]  predicted_tail;
  logic         evaluate;
  logic [7:0]   word_errors;
  logic         count_word;
  logic [7:0]   counted_errors;
  logic         history_live;
  logic [32:0]  error_sum;

  prbs_next u_next (
    .history      (history),
    .long_pattern (pattern),
    .word         (predicted)
  );

  // Count the mismatches by adding neighbouring fields of doubling width
  function automatic logic [7:0] popcount(input logic [127:0] bits);
    logic [127:0] sum;
    sum = (bits & {64{2'h1}}) + ((bits >> 1) & {64{2'h1}});
    sum = (sum & {32{4'h3}}) + ((sum >> 2) & {32{4'h3}});
    sum = (sum & {16{8'h0f}}) + ((sum >> 4) & {16{8'h0f}});
    sum = (sum & {8{16'h00ff}}) + ((sum >> 8) & {8{16'h00ff}});
    sum = (sum & {4{32'h0000_ffff}}) + ((sum >> 16) & {4{32'h0000_ffff}});
    sum = (sum & {2{64'h0000_0000_ffff_ffff}}) + ((sum >> 32) & {2{64'h0000_0000_ffff_ffff}});
    return sum[7:0] + sum[71:64];
  endfunction

  assign word_errors  = popcount(mismatch);
  assign history_live = pattern ? (history != '0) : (history[30:24] != '0);
  assign error_sum    = {1'b0, error_count} + {25'b0, counted_errors};

  // Compare a word on its strobe and decide in the following cycle.
  // The decision updates history before the next strobe, because a strobe never comes in two cycles in a row.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history        <= '1;
      pattern        <= 1'b0;
      seeded         <= 1'b0;
      aligned        <= 1'b0;
      mismatch       <= '0;
      data_tail      <= '0;
      predicted_tail <= '0;
      evaluate       <= 1'b0;
      count_word     <= 1'b0;
      counted_errors <= '0;
    end else begin
      evaluate   <= 1'b0;
      count_word <= 1'b0;

      if (long_pattern != pattern) begin
        pattern <= long_pattern;
        seeded  <= 1'b0;
        aligned <= 1'b0;
      end else if (enable) begin
        mismatch       <= data ^ predicted;
        data_tail      <= data[127:97];
        predicted_tail <= predicted[127:97];
        evaluate       <= 1'b1;
      end else if (evaluate) begin
        if (aligned) begin
          count_word     <= 1'b1;
          counted_errors <= word_errors;
          if (word_errors > LOSS_ERRORS[7:0]) begin
            aligned <= 1'b0;
            history <= data_tail;
          end else begin
            history <= predicted_tail;
          end
        end else if (seeded && word_errors == '0 && history_live) begin
          aligned <= 1'b1;
          history <= predicted_tail;
        end else begin
          seeded  <= 1'b1;
          history <= data_tail;
        end
      end
    end
  end

  // Count errors and words while aligned, saturating
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_count <= '0;
      word_count  <= '0;
    end else if (clear) begin
      error_count <= '0;
      word_count  <= '0;
    end else if (count_word) begin
      error_count <= error_sum[32] ? '1 : error_sum[31:0];
      if (word_count != '1) word_count <= word_count + 32'd1;
    end
  end

endmodule
