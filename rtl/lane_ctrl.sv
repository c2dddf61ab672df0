// Lane training logic

module lane_ctrl (
  input  logic         ref_clk,
  input  logic         rst_n,
  input  logic         clk250,
  input  logic [63:0]  word64,
  output logic [1:0]   band,
  output logic [7:0]   dac,
  output logic [2:0]   boost,
  output logic         pd,
  output logic         rst_en,
  output logic         clr,
  output logic         rstb,
  output logic         clk_word,
  output logic [127:0] word128,
  input  logic [7:0]   addr,
  input  logic [31:0]  wdata,
  input  logic         we,
  output logic [31:0]  rdata,
  output logic         ready
);

  localparam logic [2:0] STATE_OFF  = 3'd0;
  localparam logic [2:0] STATE_CTLE = 3'd3;
  localparam logic [2:0] STATE_FAIL = 3'd7;

  logic         rst_ref_n;
  logic         rst250_n;

  logic         enable;
  logic         idle_request;
  logic         long_pattern;
  logic         loopback;
  logic         clear_counters;
  logic         freq_force;
  logic         boost_force;
  logic [1:0]   force_band;
  logic [7:0]   force_dac;
  logic [2:0]   force_boost;

  logic [2:0]   state;
  logic         seq_timeout;
  logic         facq_load;
  logic         facq_start;
  logic         facq_track;
  logic         ctle_start;

  logic [1:0]   facq_band;
  logic [7:0]   facq_code;
  logic         facq_done;
  logic         facq_timeout;
  logic         facq_dead;
  logic         range_end;
  logic         clock_lost;
  logic         clk_dead;
  logic         halted;
  logic [13:0]  last_count;
  logic [13:0]  best_count;

  logic [2:0]   ctle_boost;
  logic         ctle_clear;
  logic         ctle_done;
  logic         ctle_timeout;
  logic [7:0]   clean;

  logic         check_long;
  logic         check_loop;
  logic         long_250;
  logic         loop_250;
  logic         word_strobe;
  logic [127:0] generated;
  logic         check_aligned;
  logic [31:0]  check_errors;
  logic [31:0]  check_words;
  logic         check_clear;
  logic [64:0]  snapshot;
  logic         snapshot_update;
  logic         snapshot_cleared;
  logic [5:0]   snapshot_age;
  logic         aligned;

  // Release reset in each clock domain
  sync2 u_rst_ref_sync (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (rst_ref_n)
  );

  sync2 u_rst_250_sync (
    .clk   (clk250),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (rst250_n)
  );

  regs u_regs (
    .clk            (ref_clk),
    .rst_n          (rst_ref_n),
    .addr           (addr),
    .wdata          (wdata),
    .we             (we),
    .rdata          (rdata),
    .enable         (enable),
    .idle_request   (idle_request),
    .long_pattern   (long_pattern),
    .loopback       (loopback),
    .clear_counters (clear_counters),
    .freq_force     (freq_force),
    .boost_force    (boost_force),
    .force_band     (force_band),
    .force_dac      (force_dac),
    .force_boost    (force_boost),
    .state          (state),
    .ready          (ready),
    .facq_timeout   (facq_timeout),
    .clk_dead       (clk_dead),
    .ctle_timeout   (ctle_timeout),
    .seq_timeout    (seq_timeout),
    .range_end      (range_end),
    .aligned        (aligned),
    .band           (band),
    .dac            (dac),
    .boost          (boost),
    .last_count     (last_count),
    .best_count     (best_count),
    .errors         (snapshot[63:32]),
    .words          (snapshot[31:0]),
    .clean          (clean)
  );

  seq u_seq (
    .clk            (ref_clk),
    .rst_n          (rst_ref_n),
    .enable         (enable),
    .idle_request   (idle_request),
    .freq_force     (freq_force),
    .boost_force    (boost_force),
    .force_band     (force_band),
    .force_dac      (force_dac),
    .force_boost    (force_boost),
    .facq_band      (facq_band),
    .facq_code      (facq_code),
    .facq_done      (facq_done),
    .facq_timeout   (facq_timeout),
    .facq_dead      (facq_dead),
    .facq_range_end (range_end),
    .clock_lost     (clock_lost),
    .ctle_boost     (ctle_boost),
    .ctle_done      (ctle_done),
    .ctle_timeout   (ctle_timeout),
    .state          (state),
    .pd             (pd),
    .clr            (clr),
    .rst_en         (rst_en),
    .rstb           (rstb),
    .band           (band),
    .dac            (dac),
    .boost          (boost),
    .ready          (ready),
    .facq_load      (facq_load),
    .facq_start     (facq_start),
    .facq_track     (facq_track),
    .ctle_start     (ctle_start),
    .seq_timeout    (seq_timeout)
  );

  facq u_facq (
    .clk         (ref_clk),
    .rst_n       (rst_ref_n),
    .clk250      (clk250),
    .rst250_n    (rst250_n),
    .load        (facq_load),
    .start       (facq_start),
    .track       (facq_track),
    .abort       (halted),
    .band        (facq_band),
    .code        (facq_code),
    .done        (facq_done),
    .timeout     (facq_timeout),
    .dead        (facq_dead),
    .range_end   (range_end),
    .last_count  (last_count),
    .best_count  (best_count)
  );

  ctle_search u_ctle (
    .clk              (ref_clk),
    .rst_n            (rst_ref_n),
    .start            (ctle_start),
    .abort            (halted),
    .snapshot_aligned (snapshot[64]),
    .snapshot_errors  (snapshot[63:32]),
    .snapshot_words   (snapshot[31:0]),
    .snapshot_update  (snapshot_update),
    .snapshot_cleared (snapshot_cleared),
    .boost            (ctle_boost),
    .clear_request    (ctle_clear),
    .done             (ctle_done),
    .timeout          (ctle_timeout),
    .clean            (clean)
  );

  // Watch clk250 whenever the divider runs
  clock_monitor u_clock_monitor (
    .clk      (ref_clk),
    .rst_n    (rst_ref_n),
    .clk250   (clk250),
    .rst250_n (rst250_n),
    .enable   (rstb),
    .lost     (clock_lost)
  );

  assign clk_dead = facq_dead | clock_lost;
  assign halted   = state == STATE_OFF || state == STATE_FAIL;

  // Age the snapshot so that aligned clears once the updates stop
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) snapshot_age <= '1;
    else if (snapshot_update) snapshot_age <= '0;
    else if (snapshot_age != '1) snapshot_age <= snapshot_age + 6'd1;
  end

  assign aligned = snapshot[64] && snapshot_age != '1;

  // Force PRBS7 from the line while the boost search runs
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      check_long <= 1'b0;
      check_loop <= 1'b0;
    end else begin
      check_long <= long_pattern && state != STATE_CTLE;
      check_loop <= loopback && state != STATE_CTLE;
    end
  end

  sync2 u_long_sync (
    .clk   (clk250),
    .rst_n (rst250_n),
    .d     (check_long),
    .q     (long_250)
  );

  sync2 u_loop_sync (
    .clk   (clk250),
    .rst_n (rst250_n),
    .d     (check_loop),
    .q     (loop_250)
  );

  gearbox u_gearbox (
    .clk250      (clk250),
    .rst_n       (rst250_n),
    .word64      (word64),
    .clk_word    (clk_word),
    .word128     (word128),
    .word_strobe (word_strobe)
  );

  // Run the generator only while it feeds the checker
  prbs_gen u_gen (
    .clk          (clk250),
    .rst_n        (rst250_n),
    .enable       (word_strobe && loop_250),
    .long_pattern (long_250),
    .word         (generated)
  );

  prbs_check u_check (
    .clk          (clk250),
    .rst_n        (rst250_n),
    .enable       (word_strobe),
    .long_pattern (long_250),
    .data         (loop_250 ? generated : word128),
    .clear        (check_clear),
    .aligned      (check_aligned),
    .error_count  (check_errors),
    .word_count   (check_words)
  );

  handshake #(
    .WIDTH (65)
  ) u_snapshot (
    .clk_source    (clk250),
    .rst_source_n  (rst250_n),
    .source_data   ({check_aligned, check_errors, check_words}),
    .source_clear  (check_clear),
    .clk_dest      (ref_clk),
    .rst_dest_n    (rst_ref_n),
    .clear_request (clear_counters | ctle_clear),
    .dest_data     (snapshot),
    .dest_update   (snapshot_update),
    .dest_cleared  (snapshot_cleared)
  );

endmodule
