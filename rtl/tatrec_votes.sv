// Early and late votes of the retimed words, summed in stages ahead of the integral path.
`timescale 1ns / 1ps

module tatrec_votes (
    input  logic              clk_word,
    input  logic              clk_ctrl,
    input  logic              rst_n,
    input  logic [9:0]        data,
    input  logic [9:0]        edges,
    output logic [4:0]        gain,       // up votes of the pair
    output logic [4:0]        loss        // down votes of the pair
);

  // This flop toggles with clk_ctrl, so it is high where clk_ctrl is about to fall. It copies
  // the gearbox's own to keep the fanout of each small.
  logic second;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) second <= 1'b0;
    else        second <= ~second;

  // DECODE
  // Vote k weighs the edge sample between data k-1 and data k. Vote 0 takes its edge sample and
  // first data sample from bit 9 of the word before.
  logic       last_data, last_edge;
  logic [9:0] earlier, between, change, up, down;

  assign earlier = {data[8:0], last_data};
  assign between = {edges[8:0], last_edge};
  assign change  = earlier ^ data;
  assign up      = change & ~(between ^ data);
  assign down    = change & (between ^ data);

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      last_data <= 1'b0;
      last_edge <= 1'b0;
    end else begin
      last_data <= data[9];
      last_edge <= edges[9];
    end

  // WORD CLOCK STAGES
  // Word a is decoded where clk_ctrl falls, counted where it rises and summed where it falls
  // again. Word b follows a, is decoded where clk_ctrl rises and counted where it falls, so both
  // reach clk_ctrl from registers that load where it falls. The pairing is one word off the
  // gearbox pairs, which keeps the oldest vote of a pair three clk_word stages from clk_ctrl.
  logic [9:0]        a_up, a_down, b_up, b_down;
  logic [19:0]       a_groups, b_groups;
  logic [11:0]       a_sums, b_sums;
  logic [11:0]       a_counts, b_counts;     // up low, up high, down low, down high
  logic [3:0]        a_up_sum, a_down_sum;

  assign a_groups = {a_down, a_up};
  assign b_groups = {b_down, b_up};

  for (genvar j = 0; j < 4; j++) begin : g_count
    assign a_sums[3*j +: 3] = 3'(a_groups[5*j]) + 3'(a_groups[5*j + 1]) + 3'(a_groups[5*j + 2])
                            + 3'(a_groups[5*j + 3]) + 3'(a_groups[5*j + 4]);
    assign b_sums[3*j +: 3] = 3'(b_groups[5*j]) + 3'(b_groups[5*j + 1]) + 3'(b_groups[5*j + 2])
                            + 3'(b_groups[5*j + 3]) + 3'(b_groups[5*j + 4]);
  end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      a_up       <= '0;
      a_down     <= '0;
      b_up       <= '0;
      b_down     <= '0;
      a_counts   <= '0;
      b_counts   <= '0;
      a_up_sum   <= '0;
      a_down_sum <= '0;
    end else if (second) begin
      a_up       <= up;
      a_down     <= down;
      b_counts   <= b_sums;
      a_up_sum   <= {1'b0, a_counts[2:0]} + {1'b0, a_counts[5:3]};
      a_down_sum <= {1'b0, a_counts[8:6]} + {1'b0, a_counts[11:9]};
    end else begin
      b_up     <= up;
      b_down   <= down;
      a_counts <= a_sums;
    end

  // CONTROLLER CLOCK STAGE
  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      gain <= '0;
      loss <= '0;
    end else begin
      gain <= {1'b0, a_up_sum} + {2'b00, b_counts[2:0]} + {2'b00, b_counts[5:3]};
      loss <= {1'b0, a_down_sum} + {2'b00, b_counts[8:6]} + {2'b00, b_counts[11:9]};
    end

endmodule
