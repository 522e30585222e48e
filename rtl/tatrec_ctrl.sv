// TATREC lane controller.
`timescale 1ns / 1ps

module tatrec_ctrl (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [9:0]  data,
    input  logic [9:0]  \edge ,
    output logic        ring_en,
    output logic [6:0]  coarse,
    output logic [5:0]  fine,
    output logic        cp_en,
    output logic [1:0]  boost,
    output logic        lock,
    output logic        clk_ctrl,
    output logic [19:0] rx_data,
    output logic        rx_valid,
    input  logic [5:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata
);

  // The ring runs only while rst_n is high, and the controller clock comes from the ring.
  assign ring_en = rst_n;

  // CLOCKS AND RESET
  logic        rst_word_n;
  logic [19:0] pair_data;

  tatrec_reset_sync u_reset (
      .clk_word  (clk_word),
      .rst_n     (rst_n),
      .rst_word_n(rst_word_n)
  );

  tatrec_gearbox u_gearbox (
      .clk_word (clk_word),
      .rst_n    (rst_word_n),
      .data     (data),
      .clk_ctrl (clk_ctrl),
      .pair_data(pair_data)
  );

  // INTEGRAL PATH
  logic [4:0]        gain, loss;
  logic              load, track, locked_gain, recentred;
  logic [6:0]        load_coarse;
  logic [5:0]        load_fine;
  logic [5:0]        votes_fine, votes_locked;

  tatrec_votes u_votes (
      .clk_word        (clk_word),
      .clk_ctrl        (clk_ctrl),
      .rst_n           (rst_word_n),
      .data            (data),
      .edges           (\edge ),
      .gain            (gain),
      .loss            (loss)
  );

  tatrec_codes u_codes (
      .clk_ctrl        (clk_ctrl),
      .rst_n           (rst_word_n),
      .load            (load),
      .load_coarse     (load_coarse),
      .load_fine       (load_fine),
      .track           (track),
      .votes_per_step  (locked_gain ? votes_locked : votes_fine),
      .gain            (gain),
      .loss            (loss),
      .coarse          (coarse),
      .fine            (fine),
      .recentred       (recentred)
  );

  // LINE TESTS AND SEARCH
  logic               restart_presence, spacing_ok, period_ok, moving, present, idle;
  logic [2:0]         edge_count;
  logic [4:0]         edge_first, edge_last;
  logic               measure_start, measure_done, measure_valid;
  logic signed [11:0] error_sum;
  logic [7:0]         intervals;
  logic               preset_start, preset_done;
  logic [5:0]         preset_fine;
  logic [7:0]         fine_lsb, coarse_timeout, fine_timeout, settle_words;

  tatrec_monitor u_monitor (
      .clk_ctrl  (clk_ctrl),
      .rst_n     (rst_word_n),
      .pair_data (pair_data),
      .restart   (restart_presence),
      .edge_count(edge_count),
      .edge_first(edge_first),
      .edge_last (edge_last),
      .spacing_ok(spacing_ok),
      .period_ok (period_ok),
      .moving    (moving),
      .present   (present),
      .idle      (idle)
  );

  tatrec_measure u_measure (
      .clk_ctrl  (clk_ctrl),
      .rst_n     (rst_word_n),
      .start     (measure_start),
      .edge_count(edge_count),
      .edge_first(edge_first),
      .edge_last (edge_last),
      .spacing_ok(spacing_ok),
      .done      (measure_done),
      .valid     (measure_valid),
      .error_sum (error_sum),
      .intervals (intervals)
  );

  tatrec_preset u_preset (
      .clk_ctrl (clk_ctrl),
      .rst_n    (rst_word_n),
      .start    (preset_start),
      .error_sum(error_sum),
      .intervals(intervals),
      .fine_lsb (fine_lsb),
      .done     (preset_done),
      .fine     (preset_fine)
  );

  // SEQUENCER
  logic [2:0] state, retries;
  logic [7:0] lock_losses;

  tatrec_seq u_seq (
      .clk_ctrl        (clk_ctrl),
      .rst_n           (rst_word_n),
      .present         (present),
      .idle            (idle),
      .moving          (moving),
      .period_ok       (period_ok),
      .restart_presence(restart_presence),
      .measure_start   (measure_start),
      .measure_done    (measure_done),
      .measure_valid   (measure_valid),
      .error_sum       (error_sum),
      .intervals       (intervals),
      .preset_start    (preset_start),
      .preset_done     (preset_done),
      .preset_fine     (preset_fine),
      .coarse          (coarse),
      .fine            (fine),
      .recentred       (recentred),
      .load            (load),
      .load_coarse     (load_coarse),
      .load_fine       (load_fine),
      .track           (track),
      .locked_gain     (locked_gain),
      .coarse_timeout  (coarse_timeout),
      .fine_timeout    (fine_timeout),
      .settle_words    (settle_words),
      .state           (state),
      .cp_en           (cp_en),
      .lock            (lock),
      .retries         (retries),
      .lock_losses     (lock_losses)
  );

  // RECEIVED DATA
  logic        prbs_clear, prbs_synced;
  logic [15:0] prbs_errors;

  always_ff @(posedge clk_ctrl or negedge rst_word_n)
    if (!rst_word_n) begin
      rx_data  <= '0;
      rx_valid <= 1'b0;
    end else begin
      rx_data  <= pair_data;
      rx_valid <= lock;
    end

  tatrec_prbs u_prbs (
      .clk_ctrl(clk_ctrl),
      .rst_n   (rst_word_n),
      .bits    (rx_data),
      .clear   (prbs_clear),
      .synced  (prbs_synced),
      .errors  (prbs_errors)
  );

  // REGISTERS
  tatrec_regs u_regs (
      .clk_ctrl      (clk_ctrl),
      .rst_n         (rst_word_n),
      .reg_addr      (reg_addr),
      .reg_wdata     (reg_wdata),
      .reg_we        (reg_we),
      .reg_rdata     (reg_rdata),
      .state         (state),
      .lock          (lock),
      .cp_en         (cp_en),
      .present       (present),
      .prbs_synced   (prbs_synced),
      .coarse        (coarse),
      .fine          (fine),
      .retries       (retries),
      .lock_losses   (lock_losses),
      .prbs_errors   (prbs_errors),
      .prbs_clear    (prbs_clear),
      .boost         (boost),
      .coarse_timeout(coarse_timeout),
      .fine_timeout  (fine_timeout),
      .settle_words  (settle_words),
      .votes_fine    (votes_fine),
      .votes_locked  (votes_locked),
      .fine_lsb      (fine_lsb)
  );

endmodule
