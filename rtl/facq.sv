// Frequency acquisition

module facq #(
  parameter int WINDOW     = 1024,
  parameter int SETTLE     = 8,
  parameter int TARGET     = 2048,
  parameter int TOLERANCE  = 6,
  parameter int DEAD_COUNT = 16,
  parameter int ARRIVAL    = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clk250,
  input  logic        rst250_n,
  input  logic        load,
  input  logic        start,
  input  logic        track,
  input  logic        abort,
  output logic        band,
  output logic [7:0]  code,
  output logic        done,
  output logic        timeout,
  output logic        dead,
  output logic        range_end,
  output logic [13:0] last_count,
  output logic [13:0] best_count
);

  typedef enum logic [2:0] {IDLE, SETTLE_WAIT, COUNT, ARRIVE, DECIDE} phase_t;
  typedef enum logic [1:0] {STEP_BAND, STEP_SAR, STEP_NEAR, STEP_TRACK} step_t;

  localparam logic [11:0] WINDOW_LAST   = 12'(WINDOW - 1);
  localparam logic [11:0] SETTLE_CYCLES = 12'(SETTLE);
  localparam logic [11:0] SETTLE_LIMIT  = 12'(SETTLE + ARRIVAL);
  localparam logic [11:0] ARRIVAL_LIMIT = 12'(ARRIVAL);
  localparam logic [13:0] TARGET_COUNT  = 14'(TARGET);
  localparam logic [13:0] DEAD_LIMIT    = 14'(DEAD_COUNT);
  localparam logic [13:0] TOLERANCE_MAX = 14'(TOLERANCE);

  // Band 0 code 255 (1,022 fingers) is nearest band 1 code 85 (1,023), and band 1 code 0 equals band 0 code 128
  localparam logic [7:0]  SLOWER_ENTRY  = 8'd85;
  localparam logic [7:0]  FASTER_ENTRY  = 8'd128;

  logic        gate;
  logic        gate_sync;
  logic        gate_delayed;
  logic        acknowledge;
  logic [13:0] edge_count;

  phase_t      phase;
  step_t       step;
  logic [11:0] timer;
  logic        seen;
  logic [13:0] count;
  logic [2:0]  bit_index;
  logic [7:0]  sar_code;
  logic [7:0]  centre;
  logic [1:0]  near_index;
  logic [7:0]  best_code;
  logic [13:0] best_error;
  logic        back_valid;
  logic        back_band;
  logic [7:0]  back_code;
  logic [13:0] back_error;

  logic        too_fast;
  logic [13:0] error;
  logic        better;
  logic        nearer;
  logic        last_near;
  logic [7:0]  sar_next;
  logic        step_band;
  logic [7:0]  step_code;
  logic        at_end;
  logic        hold_code;

  // Carry the window gate to clk250 and its end back to ref_clk
  sync2 u_gate_sync (
    .clk   (clk250),
    .rst_n (rst250_n),
    .d     (gate),
    .q     (gate_sync)
  );

  sync2 u_acknowledge_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (gate_delayed),
    .q     (acknowledge)
  );

  // Count clk250 edges while the gate is open, saturating
  always_ff @(posedge clk250 or negedge rst250_n) begin
    if (!rst250_n) begin
      gate_delayed <= 1'b0;
      edge_count   <= '0;
    end else begin
      gate_delayed <= gate_sync;
      if (gate_sync && !gate_delayed) edge_count <= 14'd1;
      else if (gate_sync && edge_count != '1) edge_count <= edge_count + 14'd1;
    end
  end

  assign too_fast = count > TARGET_COUNT;
  assign error    = too_fast ? count - TARGET_COUNT : TARGET_COUNT - count;
  assign better   = error < best_error;
  assign sar_next = too_fast ? code : sar_code;

  // Keep the later, slower code of a tie on the fast side, as a saturated count is a tie
  assign nearer    = better || (error == best_error && too_fast);
  assign last_near = near_index == 2'd2 || (near_index == 2'd1 && centre == '1);

  // Find the next code for tracking, crossing to the other band at a band end
  always_comb begin
    step_band = band;
    step_code = code;
    at_end    = 1'b0;
    if (too_fast) begin
      if (code != '1) step_code = code + 8'd1;
      else if (!band) begin
        step_band = 1'b1;
        step_code = SLOWER_ENTRY;
      end else at_end = 1'b1;
    end else begin
      if (code != '0) step_code = code - 8'd1;
      else if (band) begin
        step_band = 1'b0;
        step_code = FASTER_ENTRY;
      end else at_end = 1'b1;
    end
  end

  // Hold rather than return to the code just left when that code counted no nearer
  assign hold_code = back_valid && step_band == back_band && step_code == back_code && back_error >= error;

  // Search band, then code, then the neighbours, or track in idle.
  // edge_count is read only after the acknowledge has fallen, when the clk250 side holds it still.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= IDLE;
      step        <= STEP_BAND;
      timer       <= '0;
      seen        <= 1'b0;
      gate        <= 1'b0;
      count       <= '0;
      bit_index   <= '0;
      sar_code    <= '0;
      centre      <= '0;
      near_index  <= '0;
      best_code   <= '0;
      best_error  <= '1;
      back_valid  <= 1'b0;
      back_band   <= 1'b0;
      back_code   <= '0;
      back_error  <= '0;
      band        <= 1'b0;
      code        <= 8'd128;
      done        <= 1'b0;
      timeout     <= 1'b0;
      dead        <= 1'b0;
      range_end   <= 1'b0;
      last_count  <= '0;
      best_count  <= '0;
    end else begin
      done        <= 1'b0;

      if (start) begin
        band    <= 1'b0;
        code    <= '1;
        step    <= STEP_BAND;
        phase   <= SETTLE_WAIT;
        timer   <= '0;
        gate    <= 1'b0;
        timeout   <= 1'b0;
        dead      <= 1'b0;
        range_end <= 1'b0;
      end else if (load) begin
        band      <= 1'b0;
        code      <= '1;
        timeout   <= 1'b0;
        dead      <= 1'b0;
        range_end <= 1'b0;
      end else if (abort) begin
        gate  <= 1'b0;
        phase <= IDLE;
      end else if (step == STEP_TRACK && !track && phase != IDLE) begin
        gate  <= 1'b0;
        phase <= IDLE;
      end else begin
        case (phase)
          IDLE: begin
            if (track && !dead) begin
              step       <= STEP_TRACK;
              phase      <= SETTLE_WAIT;
              timer      <= '0;
              back_valid <= 1'b0;
            end
          end

          // The settle time counts from the code register, one cycle ahead of the DAC pins
          SETTLE_WAIT: begin
            timer <= timer + 12'd1;
            if (timer >= SETTLE_CYCLES && !acknowledge) begin
              phase <= COUNT;
              gate  <= 1'b1;
              timer <= '0;
              seen  <= 1'b0;
            end else if (timer == SETTLE_LIMIT) begin
              count <= '0;
              phase <= DECIDE;
            end
          end

          COUNT: begin
            timer <= timer + 12'd1;
            seen  <= seen | acknowledge;
            if (timer == WINDOW_LAST) begin
              gate  <= 1'b0;
              phase <= ARRIVE;
              timer <= '0;
            end
          end

          // A count that never arrives reads as zero, so a dead clk250 ends as clk_dead
          ARRIVE: begin
            timer <= timer + 12'd1;
            seen  <= seen | acknowledge;
            if (seen && !acknowledge) begin
              count <= edge_count;
              phase <= DECIDE;
            end else if (timer == ARRIVAL_LIMIT) begin
              count <= '0;
              phase <= DECIDE;
            end
          end

          DECIDE: begin
            last_count  <= count;
            timer       <= '0;
            phase       <= SETTLE_WAIT;
            if (count < DEAD_LIMIT) begin
              dead  <= 1'b1;
              done  <= 1'b1;
              phase <= IDLE;
            end else begin
              case (step)
                // Take band 1 when band 0 is still too fast at its slowest code
                STEP_BAND: begin
                  band      <= too_fast;
                  code      <= 8'h80;
                  sar_code  <= '0;
                  bit_index <= 3'd7;
                  step      <= STEP_SAR;
                end

                // Keep a bit while the ring is too fast, as frequency falls with the code
                STEP_SAR: begin
                  sar_code <= sar_next;
                  if (bit_index == '0) begin
                    centre     <= sar_next;
                    code       <= (sar_next == '0) ? '0 : sar_next - 8'd1;
                    near_index <= (sar_next == '0) ? 2'd1 : 2'd0;
                    best_error <= '1;
                    step       <= STEP_NEAR;
                  end else begin
                    bit_index <= bit_index - 3'd1;
                    code      <= sar_next | (8'd1 << (bit_index - 3'd1));
                  end
                end

                STEP_NEAR: begin
                  if (nearer) begin
                    best_code  <= code;
                    best_error <= error;
                    best_count <= count;
                  end
                  if (last_near) begin
                    code    <= nearer ? code : best_code;
                    timeout <= (nearer ? error : best_error) > TOLERANCE_MAX;
                    done    <= 1'b1;
                    phase   <= IDLE;
                  end else begin
                    near_index <= near_index + 2'd1;
                    if (near_index == 2'd0) code <= centre;
                    else code <= centre + 8'd1;
                  end
                end

                // Step one code towards the target after a window more than one count off
                default: begin
                  if (error > 14'd1 && !at_end && !hold_code) begin
                    band       <= step_band;
                    code       <= step_code;
                    back_valid <= 1'b1;
                    back_band  <= band;
                    back_code  <= code;
                    back_error <= error;
                  end
                  if (at_end && error > TOLERANCE_MAX) range_end <= 1'b1;
                end
              endcase
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
