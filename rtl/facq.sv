// Frequency acquisition

module facq #(
  parameter int WINDOW     = 1024,
  parameter int SETTLE     = 8,
  parameter int TARGET     = 2048,
  parameter int TOLERANCE  = 6,
  parameter int BAND_COUNT = 1950,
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
  output logic [1:0]  band,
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
  localparam logic [13:0] BAND_LIMIT    = 14'(BAND_COUNT);
  localparam logic [13:0] DEAD_LIMIT    = 14'(DEAD_COUNT);
  localparam logic [13:0] TOLERANCE_MAX = 14'(TOLERANCE);
  localparam logic [1:0]  FASTEST_BAND  = 2'd0;
  localparam logic [1:0]  SLOWEST_BAND  = 2'd3;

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
  logic        fallen_back;
  logic        crossing;
  logic [1:0]  home_band;
  logic [7:0]  home_code;
  logic        back_valid;
  logic [7:0]  back_code;
  logic [13:0] back_error;

  logic        too_fast;
  logic [13:0] error;
  logic        better;
  logic        nearer;
  logic        last_near;
  logic [7:0]  sar_next;
  logic [7:0]  kept_code;
  logic [13:0] kept_error;
  logic        kept_slow;
  logic [7:0]  step_code;
  logic        band_edge;
  logic [1:0]  next_band;
  logic        at_end;
  logic        hold_code;
  logic        leave_crossing;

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

  assign kept_code  = nearer ? code : best_code;
  assign kept_error = nearer ? error : best_error;
  assign kept_slow  = nearer ? !too_fast : best_count < TARGET_COUNT;

  // Find the next code for tracking, or the band to search when the code runs out
  always_comb begin
    step_code = code;
    band_edge = 1'b0;
    next_band = band;
    at_end    = 1'b0;
    if (too_fast) begin
      if (code != '1) step_code = code + 8'd1;
      else if (band != SLOWEST_BAND) begin
        band_edge = 1'b1;
        next_band = band + 2'd1;
      end else at_end = 1'b1;
    end else begin
      if (code != '0) step_code = code - 8'd1;
      else if (band != FASTEST_BAND) begin
        band_edge = 1'b1;
        next_band = band - 2'd1;
      end else at_end = 1'b1;
    end
  end

  // Hold rather than return to the code just left when that code counted no nearer
  assign hold_code = back_valid && step_code == back_code && back_error >= error;

  // Return to the code held before a crossing when the lane wakes, halts or loses clk250 during it
  assign leave_crossing = crossing && (abort || !track);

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
      fallen_back <= 1'b0;
      crossing    <= 1'b0;
      home_band   <= '0;
      home_code   <= '0;
      back_valid  <= 1'b0;
      back_code   <= '0;
      back_error  <= '0;
      band        <= '0;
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
        band        <= FASTEST_BAND;
        code        <= '1;
        step        <= STEP_BAND;
        phase       <= SETTLE_WAIT;
        timer       <= '0;
        gate        <= 1'b0;
        fallen_back <= 1'b0;
        crossing    <= 1'b0;
        timeout     <= 1'b0;
        dead        <= 1'b0;
        range_end   <= 1'b0;
      end else if (load) begin
        band      <= FASTEST_BAND;
        code      <= '1;
        crossing  <= 1'b0;
        timeout   <= 1'b0;
        dead      <= 1'b0;
        range_end <= 1'b0;
      end else if (leave_crossing) begin
        band     <= home_band;
        code     <= home_code;
        crossing <= 1'b0;
        step     <= STEP_TRACK;
        gate     <= 1'b0;
        phase    <= IDLE;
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
              if (crossing) begin
                band     <= home_band;
                code     <= home_code;
                crossing <= 1'b0;
                step     <= STEP_TRACK;
              end
            end else begin
              case (step)
                // Move on while the band is still fast at its slowest code, so 1 GHz keeps room at that end
                STEP_BAND: begin
                  if (count > BAND_LIMIT && band != SLOWEST_BAND) begin
                    band <= band + 2'd1;
                  end else begin
                    code      <= 8'h80;
                    sar_code  <= '0;
                    bit_index <= 3'd7;
                    step      <= STEP_SAR;
                  end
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
                  if (!last_near) begin
                    near_index <= near_index + 2'd1;
                    if (near_index == 2'd0) code <= centre;
                    else code <= centre + 8'd1;
                  end else if (crossing) begin
                    // End a crossing on the kept code, or back at the band end when the new band misses
                    crossing   <= 1'b0;
                    step       <= STEP_TRACK;
                    back_valid <= 1'b0;
                    if (kept_error > TOLERANCE_MAX) begin
                      band      <= home_band;
                      code      <= home_code;
                      range_end <= 1'b1;
                      phase     <= IDLE;
                    end else begin
                      code <= kept_code;
                    end
                  end else if (kept_error > TOLERANCE_MAX && kept_slow && band != FASTEST_BAND && !fallen_back) begin
                    // Search the band before once more when the band taken is too slow
                    band        <= band - 2'd1;
                    fallen_back <= 1'b1;
                    code        <= 8'h80;
                    sar_code    <= '0;
                    bit_index   <= 3'd7;
                    step        <= STEP_SAR;
                  end else begin
                    code    <= kept_code;
                    timeout <= kept_error > TOLERANCE_MAX;
                    done    <= 1'b1;
                    phase   <= IDLE;
                  end
                end

                // Step one code towards the target after a window more than one count off, and at a band
                // end search the next band for the code nearest the target
                default: begin
                  if (error > 14'd1 && band_edge) begin
                    home_band <= band;
                    home_code <= code;
                    crossing  <= 1'b1;
                    band      <= next_band;
                    code      <= 8'h80;
                    sar_code  <= '0;
                    bit_index <= 3'd7;
                    step      <= STEP_SAR;
                  end else if (error > 14'd1 && !at_end && !hold_code) begin
                    code       <= step_code;
                    back_valid <= 1'b1;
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
