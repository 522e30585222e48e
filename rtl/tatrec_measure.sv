// Pattern period count over one window of the frequency search.
`timescale 1ns / 1ps

module tatrec_measure (
    input  logic               clk_ctrl,
    input  logic               rst_n,
    input  logic               start,
    input  logic [2:0]         edge_count,
    input  logic [4:0]         edge_first,
    input  logic [4:0]         edge_last,
    input  logic               spacing_ok,
    output logic               done,
    output logic               valid,        // the pattern held its spacing all through
    output logic signed [11:0] error_sum,    // sum of (interval - 10), in samples
    output logic [7:0]         intervals
);

  localparam int PAIRS = 64;    // 128 words

  // The intervals between the first and the last rising edge of the window add up to the
  // samples between those edges, so only the two positions and the edge count are kept.
  logic        busy, finish;
  logic [5:0]  pair;
  logic [10:0] base, first_at, last_at;
  logic [7:0]  edges_seen;     // at most 241 in a valid window, as any three intervals span 16 samples
  logic        seen, steady;

  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      busy       <= 1'b0;
      finish     <= 1'b0;
      pair       <= '0;
      base       <= '0;
      first_at   <= '0;
      last_at    <= '0;
      edges_seen <= '0;
      seen       <= 1'b0;
      steady     <= 1'b0;
    end else begin
      finish <= 1'b0;
      if (start) begin
        busy       <= 1'b1;
        pair       <= '0;
        base       <= '0;
        edges_seen <= '0;
        seen       <= 1'b0;
        steady     <= 1'b1;
      end else if (busy) begin
        pair <= pair + 6'd1;
        base <= base + 11'd20;
        if (edge_count != 3'd0) begin
          if (!seen) first_at <= base + 11'(edge_first);
          seen       <= 1'b1;
          last_at    <= base + 11'(edge_last);
          edges_seen <= edges_seen + 8'(edge_count);
        end
        if (!spacing_ok) steady <= 1'b0;
        if (pair == 6'(PAIRS - 1)) begin
          busy   <= 1'b0;
          finish <= 1'b1;
        end
      end
    end

  // RESULT
  logic [10:0] span;
  logic [11:0] tens;
  logic        wrap_up;

  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      span      <= '0;
      tens      <= '0;
      intervals <= '0;
      valid     <= 1'b0;
      wrap_up   <= 1'b0;
      done      <= 1'b0;
      error_sum <= '0;
    end else begin
      wrap_up <= finish;
      done    <= wrap_up;
      if (finish) begin
        span      <= last_at - first_at;
        tens      <= {1'b0, edges_seen - 8'd1, 3'b000} + {3'b000, edges_seen - 8'd1, 1'b0};
        intervals <= edges_seen - 8'd1;
        valid     <= steady && edges_seen >= 8'd2;
      end
      if (wrap_up) error_sum <= 12'($signed({2'b00, span}) - $signed({1'b0, tens}));
    end

endmodule
