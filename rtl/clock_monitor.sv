// clk250 activity monitor

module clock_monitor #(
  parameter int LIMIT = 256
) (
  input  logic clk,
  input  logic rst_n,
  input  logic clk250,
  input  logic rst250_n,
  input  logic enable,
  output logic lost
);

  localparam logic [15:0] LIMIT_COUNT = 16'(LIMIT);

  logic [3:0]  divider;
  logic        toggle;
  logic        toggle_seen;
  logic [15:0] quiet;

  // Divide clk250 by 16 so that the reference samples every toggle
  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) divider <= '0;
    else divider <= divider + 4'd1;
  end

  sync2 u_toggle_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (divider[3]),
    .q     (toggle)
  );

  // Count reference cycles since the last toggle, and latch a loss until enable falls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      quiet       <= '0;
      lost        <= 1'b0;
    end else begin
      toggle_seen <= toggle;
      if (!enable) begin
        quiet <= '0;
        lost  <= 1'b0;
      end else if (toggle != toggle_seen) begin
        quiet <= '0;
      end else if (quiet == LIMIT_COUNT) begin
        lost <= 1'b1;
      end else begin
        quiet <= quiet + 16'd1;
      end
    end
  end

endmodule
