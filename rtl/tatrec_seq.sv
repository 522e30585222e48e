// Training sequencer: pattern wait, coarse search, fine lock, lock qualification and loss.
`timescale 1ns / 1ps

module tatrec_seq (
    input  logic               clk_ctrl,
    input  logic               rst_n,

    // line tests
    input  logic               present,
    input  logic               idle,
    input  logic               moving,
    input  logic               period_ok,
    output logic               restart_presence,

    // search
    output logic               measure_start,
    input  logic               measure_done,
    input  logic               measure_valid,
    input  logic signed [11:0] error_sum,
    input  logic [7:0]         intervals,
    output logic               preset_start,
    input  logic               preset_done,
    input  logic [5:0]         preset_fine,

    // codes
    input  logic [6:0]         coarse,
    input  logic [5:0]         fine,
    input  logic               recentred,
    output logic               load,
    output logic [6:0]         load_coarse,
    output logic [5:0]         load_fine,
    output logic               track,
    output logic               locked_gain,     // LOCKED votes per step

    // settings, time-outs in units of 64 words
    input  logic [7:0]         coarse_timeout,
    input  logic [7:0]         fine_timeout,
    input  logic [7:0]         settle_words,

    output logic [2:0]         state,
    output logic               cp_en,
    output logic               lock,
    output logic [2:0]         retries,
    output logic [7:0]         lock_losses
);

  localparam logic [2:0] RESET  = 3'd0;
  localparam logic [2:0] WAIT   = 3'd1;
  localparam logic [2:0] COARSE = 3'd2;
  localparam logic [2:0] FINE   = 3'd3;
  localparam logic [2:0] LOCKED = 3'd4;
  localparam logic [2:0] FAIL   = 3'd5;

  localparam logic [1:0] SETTLE  = 2'd0;
  localparam logic [1:0] MEASURE = 2'd1;
  localparam logic [1:0] DECIDE  = 2'd2;
  localparam logic [1:0] PRESET  = 2'd3;

  localparam int RESET_WORDS   = 32;
  localparam int QUALIFY_WORDS = 1024;
  localparam int WINDOW_WORDS  = 1024;   // recentring limit window
  localparam int MAX_RETRIES   = 4;

  logic [1:0]  search_step;          // within COARSE
  logic [15:0] state_words;
  logic [8:0]  settle_count;
  logic [6:0]  search_code;
  logic [5:0]  search_stride;
  logic [10:0] qualify_words;
  logic [5:0]  fine_low, fine_high;     // fine codes seen while qualifying
  logic [6:0]  qualify_coarse;
  logic [5:0]  fine_seen;               // codes one cycle late, for qualification only
  logic [6:0]  coarse_seen;
  logic [10:0] last_age, older_age;     // words since the last two recentrings

  // TESTS
  logic        timed_out, quiet, qualified, lost, close_fine;
  logic [11:0] error_size;
  logic [5:0]  span_low, span_high;
  logic [6:0]  next_code;

  // A fast ring counts more than 10 samples a period, so the search steps down on a positive sum.
  assign error_size    = error_sum[11] ? 12'(-error_sum) : 12'(error_sum);
  assign next_code     = (error_sum > 0) ? search_code - 7'(search_stride) : search_code + 7'(search_stride);

  // Quiet means every fine code of the window lies within 2 LSB of one value, so the span of the
  // codes seen is at most 4. The integral path's own limit cycle spans 4 codes at ss.
  assign span_low      = (fine_seen < fine_low) ? fine_seen : fine_low;
  assign span_high     = (fine_seen > fine_high) ? fine_seen : fine_high;
  assign close_fine    = span_high - span_low <= 6'd4 && coarse_seen == qualify_coarse;
  assign quiet         = moving && period_ok && close_fine;
  assign qualified     = qualify_words >= 11'(QUALIFY_WORDS);
  assign lost          = idle || (recentred && older_age < 11'(WINDOW_WORDS));

  always_comb begin
    case (state)
      COARSE:  timed_out = state_words >= {2'b00, coarse_timeout, 6'b000000};
      FINE:    timed_out = state_words >= {2'b00, fine_timeout, 6'b000000};
      default: timed_out = 1'b0;
    endcase
  end

  // STATE
  // Each branch names the state that follows. Entering WAIT or FAIL loads 64 and 32, and
  // cp_en and the integral path follow the state on the same edge.
  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      state            <= RESET;
      search_step      <= SETTLE;
      state_words      <= '0;
      settle_count     <= '0;
      search_code      <= 7'd64;
      search_stride    <= 6'd32;
      qualify_words    <= '0;
      fine_low         <= 6'd32;
      fine_high        <= 6'd32;
      qualify_coarse   <= 7'd64;
      fine_seen        <= 6'd32;
      coarse_seen      <= 7'd64;
      last_age         <= '1;
      older_age        <= '1;
      restart_presence <= 1'b0;
      measure_start    <= 1'b0;
      preset_start     <= 1'b0;
      load             <= 1'b0;
      load_coarse      <= 7'd64;
      load_fine        <= 6'd32;
      track            <= 1'b0;
      locked_gain      <= 1'b0;
      cp_en            <= 1'b0;
      lock             <= 1'b0;
      retries          <= '0;
      lock_losses      <= '0;
    end else begin
      restart_presence <= 1'b0;
      measure_start    <= 1'b0;
      preset_start     <= 1'b0;
      load             <= 1'b0;
      fine_seen        <= fine;
      coarse_seen      <= coarse;
      if (state_words != 16'hFFFE) state_words <= state_words + 16'd2;

      case (state)
        RESET:
          if (state_words >= 16'(RESET_WORDS - 2)) begin
            state            <= WAIT;
            state_words      <= '0;
            restart_presence <= 1'b1;
          end

        WAIT:
          if (present) begin
            state         <= COARSE;
            state_words   <= '0;
            search_step   <= SETTLE;
            settle_count  <= '0;
            search_code   <= 7'd64;
            search_stride <= 6'd32;
          end

        COARSE:
          if (timed_out) begin
            if (present && retries == 3'(MAX_RETRIES - 1)) begin
              state   <= FAIL;
              retries <= 3'(MAX_RETRIES);
            end else begin
              state <= WAIT;
              if (present) retries <= retries + 3'd1;
            end
            state_words      <= '0;
            restart_presence <= 1'b1;
            load             <= 1'b1;
            load_coarse      <= 7'd64;
            load_fine        <= 6'd32;
          end else begin
            case (search_step)
              SETTLE: begin
                settle_count <= settle_count + 9'd2;
                if (settle_count >= {1'b0, settle_words}) begin
                  search_step   <= MEASURE;
                  measure_start <= 1'b1;
                end
              end

              MEASURE:
                if (measure_done) search_step <= DECIDE;

              // An invalid window is measured again at the same code.
              DECIDE:
                if (!measure_valid) begin
                  search_step   <= MEASURE;
                  measure_start <= 1'b1;
                end else if (search_stride != 6'd0) begin
                  search_code   <= next_code;
                  load          <= 1'b1;
                  load_coarse   <= next_code;
                  load_fine     <= 6'd32;
                  search_stride <= search_stride >> 1;
                  settle_count  <= '0;
                  search_step   <= SETTLE;
                end else if (error_size <= {4'b0000, intervals}) begin
                  preset_start <= 1'b1;
                  search_step  <= PRESET;
                end else begin
                  if (present && retries == 3'(MAX_RETRIES - 1)) begin
                    state   <= FAIL;
                    retries <= 3'(MAX_RETRIES);
                  end else begin
                    state <= WAIT;
                    if (present) retries <= retries + 3'd1;
                  end
                  state_words      <= '0;
                  restart_presence <= 1'b1;
                  load             <= 1'b1;
                  load_coarse      <= 7'd64;
                  load_fine        <= 6'd32;
                end

              PRESET:
                if (preset_done) begin
                  state         <= FINE;
                  state_words   <= '0;
                  load          <= 1'b1;
                  load_coarse   <= search_code;
                  load_fine     <= preset_fine;
                  track         <= 1'b1;
                  cp_en         <= 1'b1;
                  qualify_words <= '0;
                end

              default: search_step <= SETTLE;
            endcase
          end

        FINE:
          if (idle || timed_out) begin
            if (timed_out && present && retries == 3'(MAX_RETRIES - 1)) begin
              state   <= FAIL;
              retries <= 3'(MAX_RETRIES);
            end else begin
              state <= WAIT;
              if (timed_out && present) retries <= retries + 3'd1;
            end
            state_words      <= '0;
            restart_presence <= 1'b1;
            load             <= 1'b1;
            load_coarse      <= 7'd64;
            load_fine        <= 6'd32;
            track            <= 1'b0;
            cp_en            <= 1'b0;
          end else if (qualified) begin
            state       <= LOCKED;
            state_words <= '0;
            locked_gain <= 1'b1;
            lock        <= 1'b1;
            retries     <= '0;
            last_age    <= '1;
            older_age   <= '1;
          end else if (quiet) begin
            qualify_words <= qualify_words + 11'd2;
            fine_low      <= span_low;
            fine_high     <= span_high;
          end else begin
            qualify_words  <= '0;
            fine_low       <= fine_seen;
            fine_high      <= fine_seen;
            qualify_coarse <= coarse_seen;
          end

        LOCKED:
          if (lost) begin
            state            <= WAIT;
            state_words      <= '0;
            restart_presence <= 1'b1;
            load             <= 1'b1;
            load_coarse      <= 7'd64;
            load_fine        <= 6'd32;
            track            <= 1'b0;
            locked_gain      <= 1'b0;
            cp_en            <= 1'b0;
            lock             <= 1'b0;
            if (lock_losses != 8'hFF) lock_losses <= lock_losses + 8'd1;
          end else if (recentred) begin
            older_age <= last_age;
            last_age  <= '0;
          end else begin
            if (last_age < 11'(WINDOW_WORDS))  last_age  <= last_age + 11'd2;
            if (older_age < 11'(WINDOW_WORDS)) older_age <= older_age + 11'd2;
          end

        FAIL: ;

        default: begin
          state <= WAIT;
          load  <= 1'b1;
        end
      endcase
    end

endmodule
