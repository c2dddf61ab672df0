// Lane sequencer

module seq #(
  parameter int BIAS_LOAD  = 32,
  parameter int BIAS_HOLD  = 64,
  parameter int WAKE_WAIT  = 5,
  parameter int FACQ_LIMIT = 32768,
  parameter int CTLE_LIMIT = 32768
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       idle_request,
  input  logic       freq_force,
  input  logic       boost_force,
  input  logic [1:0] force_band,
  input  logic [7:0] force_dac,
  input  logic [2:0] force_boost,
  input  logic [1:0] facq_band,
  input  logic [7:0] facq_code,
  input  logic       facq_done,
  input  logic       facq_timeout,
  input  logic       facq_dead,
  input  logic       facq_range_end,
  input  logic       clock_lost,
  input  logic [2:0] ctle_boost,
  input  logic       ctle_done,
  input  logic       ctle_timeout,
  output logic [2:0] state,
  output logic       pd,
  output logic       clr,
  output logic       rst_en,
  output logic       rstb,
  output logic [1:0] band,
  output logic [7:0] dac,
  output logic [2:0] boost,
  output logic       ready,
  output logic       facq_load,
  output logic       facq_start,
  output logic       facq_track,
  output logic       ctle_start,
  output logic       seq_timeout
);

  localparam logic [2:0] OFF   = 3'd0;
  localparam logic [2:0] BIAS  = 3'd1;
  localparam logic [2:0] FACQ  = 3'd2;
  localparam logic [2:0] CTLE  = 3'd3;
  localparam logic [2:0] READY = 3'd4;
  localparam logic [2:0] IDLE  = 3'd5;
  localparam logic [2:0] WAKE  = 3'd6;
  localparam logic [2:0] FAIL  = 3'd7;

  localparam logic [15:0] PRESET_AT  = 16'(BIAS_LOAD - 2);
  localparam logic [15:0] LOAD_AT    = 16'(BIAS_LOAD - 1);
  localparam logic [15:0] RELEASE_AT = 16'(BIAS_LOAD + BIAS_HOLD - 1);
  localparam logic [15:0] LEAVE_AT   = 16'(BIAS_LOAD + BIAS_HOLD);
  localparam logic [15:0] WAKE_AT    = 16'(WAKE_WAIT - 1);
  localparam logic [15:0] FACQ_MAX   = 16'(FACQ_LIMIT);
  localparam logic [15:0] CTLE_MAX   = 16'(CTLE_LIMIT);

  logic [15:0] timer;
  logic        loaded;

  // Stop tracking on the same edge that leaves IDLE, so that a code restored from a crossing settles within WAKE
  assign facq_track = state == IDLE && idle_request && !freq_force;

  // Step the states and drive the lane controls from flops
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= OFF;
      timer       <= '0;
      loaded      <= 1'b0;
      pd          <= 1'b1;
      clr         <= 1'b1;
      rst_en      <= 1'b0;
      rstb        <= 1'b0;
      ready       <= 1'b0;
      facq_load   <= 1'b0;
      facq_start  <= 1'b0;
      ctle_start  <= 1'b0;
      seq_timeout <= 1'b0;
    end else begin
      facq_load  <= 1'b0;
      facq_start <= 1'b0;
      ctle_start <= 1'b0;
      timer      <= timer + 16'd1;

      if (!enable) begin
        state  <= OFF;
        timer  <= '0;
        loaded <= 1'b0;
        pd     <= 1'b1;
        clr    <= 1'b1;
        rst_en <= 1'b0;
        rstb   <= 1'b0;
        ready  <= 1'b0;
      end else if (clock_lost && state != FAIL) begin
        state  <= FAIL;
        timer  <= '0;
        pd     <= 1'b1;
        rst_en <= 1'b0;
        ready  <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            state       <= BIAS;
            timer       <= '0;
            pd          <= 1'b0;
            seq_timeout <= 1'b0;
          end

          // Load the codes once the bias is up, and release the ring once ictl has settled
          BIAS: begin
            if (timer == PRESET_AT) facq_load <= 1'b1;
            if (timer == LOAD_AT) loaded <= 1'b1;
            if (timer == RELEASE_AT) clr <= 1'b0;
            if (timer == LEAVE_AT) begin
              rstb  <= 1'b1;
              timer <= '0;
              if (!freq_force) begin
                state      <= FACQ;
                facq_start <= 1'b1;
              end else if (!boost_force) begin
                state      <= CTLE;
                rst_en     <= 1'b1;
                ctle_start <= 1'b1;
              end else begin
                state  <= READY;
                rst_en <= 1'b1;
                ready  <= 1'b1;
              end
            end
          end

          FACQ: begin
            if (facq_done) begin
              timer <= '0;
              if (facq_timeout || facq_dead) begin
                state <= FAIL;
                pd    <= 1'b1;
              end else if (!boost_force) begin
                state      <= CTLE;
                rst_en     <= 1'b1;
                ctle_start <= 1'b1;
              end else begin
                state  <= READY;
                rst_en <= 1'b1;
                ready  <= 1'b1;
              end
            end else if (timer == FACQ_MAX) begin
              state       <= FAIL;
              pd          <= 1'b1;
              seq_timeout <= 1'b1;
            end
          end

          CTLE: begin
            if (ctle_done) begin
              timer <= '0;
              if (ctle_timeout) begin
                state  <= FAIL;
                pd     <= 1'b1;
                rst_en <= 1'b0;
              end else begin
                state <= READY;
                ready <= 1'b1;
              end
            end else if (timer == CTLE_MAX) begin
              state       <= FAIL;
              pd          <= 1'b1;
              rst_en      <= 1'b0;
              seq_timeout <= 1'b1;
            end
          end

          READY: begin
            if (idle_request) begin
              state  <= IDLE;
              pd     <= 1'b1;
              rst_en <= 1'b0;
              ready  <= 1'b0;
            end
          end

          // Fail only on a dead window of this idle period, or on a ring that tracking cannot follow
          IDLE: begin
            if ((facq_done && facq_dead) || facq_range_end) begin
              state <= FAIL;
            end else if (!idle_request) begin
              state <= WAKE;
              timer <= '0;
              pd    <= 1'b0;
            end
          end

          // Let the front end wake before data edges may reset the ring
          WAKE: begin
            if (timer == WAKE_AT) begin
              state  <= READY;
              rst_en <= 1'b1;
              ready  <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // Hold the reset codes until the bias is up
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band  <= '0;
      dac   <= 8'd128;
      boost <= '0;
    end else if (!loaded) begin
      band  <= '0;
      dac   <= 8'd128;
      boost <= '0;
    end else begin
      band  <= freq_force ? force_band : facq_band;
      dac   <= freq_force ? force_dac : facq_code;
      boost <= boost_force ? force_boost : ctle_boost;
    end
  end

endmodule
