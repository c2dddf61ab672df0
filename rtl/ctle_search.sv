// CTLE boost search

module ctle_search #(
  parameter int WAIT_CYCLES = 16,
  parameter int WORDS       = 256,
  parameter int CONFIRM     = 64,
  parameter int ALIGN_LIMIT = 512,
  parameter int COUNT_LIMIT = 2048
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic        snapshot_aligned,
  input  logic [31:0] snapshot_errors,
  input  logic [31:0] snapshot_words,
  input  logic        snapshot_update,
  input  logic        snapshot_cleared,
  output logic [2:0]  boost,
  output logic        clear_request,
  output logic        done,
  output logic        timeout,
  output logic [7:0]  clean
);

  typedef enum logic [2:0] {IDLE, SETTLE, ALIGN, CLEAR, MEASURE, NEXT, CHOOSE, CONFIRM_END} phase_t;

  localparam logic [11:0] WAIT_LAST   = 12'(WAIT_CYCLES - 1);
  localparam logic [11:0] ALIGN_MAX   = 12'(ALIGN_LIMIT);
  localparam logic [11:0] COUNT_MAX   = 12'(COUNT_LIMIT);
  localparam logic [31:0] WORDS_COUNT = 32'(WORDS);
  localparam logic [31:0] CONFIRM_COUNT = 32'(CONFIRM);

  phase_t      phase;
  logic [11:0] timer;
  logic [2:0]  centre;
  logic        confirm;
  logic        confirmed;
  logic [31:0] words_needed;
  phase_t      give_up;

  // Centre of the longest run of clean codes.
  // The first of equal runs wins, and an even run gives the lower middle code, the one with less boost.
  function automatic logic [2:0] centre_of_longest(input logic [7:0] map);
    logic [3:0] best_start;
    logic [3:0] best_length;
    logic [3:0] run_start;
    logic [3:0] run_length;
    best_start  = '0;
    best_length = '0;
    run_start   = '0;
    run_length  = '0;
    for (int c = 0; c < 8; c++) begin
      if (map[c]) begin
        if (run_length == '0) run_start = 4'(c);
        run_length = run_length + 4'd1;
        if (run_length > best_length) begin
          best_length = run_length;
          best_start  = run_start;
        end
      end else begin
        run_length = '0;
      end
    end
    return 3'(best_start + ((best_length - 4'd1) >> 1));
  endfunction

  assign centre       = centre_of_longest(clean);
  assign words_needed = confirm ? CONFIRM_COUNT : WORDS_COUNT;

  // Give up on a code towards the next code, or towards the result while confirming
  always_comb begin
    if (confirm) give_up = CONFIRM_END;
    else give_up = NEXT;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= IDLE;
      timer         <= '0;
      boost         <= '0;
      clear_request <= 1'b0;
      done          <= 1'b0;
      timeout       <= 1'b0;
      clean         <= '0;
      confirm       <= 1'b0;
      confirmed     <= 1'b0;
    end else begin
      clear_request <= 1'b0;
      done          <= 1'b0;
      timer         <= timer + 12'd1;

      if (start) begin
        boost   <= '0;
        clean   <= '0;
        timeout <= 1'b0;
        confirm <= 1'b0;
        timer   <= '0;
        phase   <= SETTLE;
      end else if (abort) begin
        phase <= IDLE;
      end else begin
        case (phase)
          SETTLE: begin
            if (timer == WAIT_LAST) begin
              timer <= '0;
              phase <= ALIGN;
            end
          end

          // Wait for the checker to align, then clear its counters
          ALIGN: begin
            if (snapshot_update && snapshot_aligned) begin
              clear_request <= 1'b1;
              timer         <= '0;
              phase         <= CLEAR;
            end else if (timer == ALIGN_MAX) begin
              phase <= give_up;
            end
          end

          CLEAR: begin
            if (snapshot_cleared) begin
              timer <= '0;
              phase <= MEASURE;
            end else if (timer == ALIGN_MAX) begin
              phase <= give_up;
            end
          end

          // A code is clean when the checker stayed aligned for the whole count with no error
          MEASURE: begin
            if (snapshot_update && snapshot_words >= words_needed) begin
              if (confirm) confirmed <= snapshot_errors == '0;
              else clean[boost] <= snapshot_errors == '0;
              phase <= give_up;
            end else if (timer == COUNT_MAX) begin
              phase <= give_up;
            end
          end

          NEXT: begin
            timer <= '0;
            if (boost == 3'd7) begin
              phase <= CHOOSE;
            end else begin
              boost <= boost + 3'd1;
              phase <= SETTLE;
            end
          end

          // Apply the kept code and measure it once more before reporting done
          CHOOSE: begin
            timer <= '0;
            if (clean == '0) begin
              timeout <= 1'b1;
              done    <= 1'b1;
              phase   <= IDLE;
            end else begin
              boost     <= centre;
              confirm   <= 1'b1;
              confirmed <= 1'b0;
              phase     <= SETTLE;
            end
          end

          CONFIRM_END: begin
            timeout <= !confirmed;
            confirm <= 1'b0;
            done    <= 1'b1;
            phase   <= IDLE;
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
