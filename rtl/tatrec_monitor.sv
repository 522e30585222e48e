// Line tests on the data samples: pattern edges and spacing, idle words, presence.
`timescale 1ns / 1ps

module tatrec_monitor (
    input  logic        clk_ctrl,
    input  logic        rst_n,
    input  logic [19:0] pair_data,
    input  logic        restart,          // start the presence count again
    output logic [2:0]  edge_count,       // pattern rising edges in the pair
    output logic [4:0]  edge_first,
    output logic [4:0]  edge_last,
    output logic        spacing_ok,       // the pattern with the ring at 0.6 to 1.6 times 500 MHz
    output logic        period_ok,        // every interval exactly 10
    output logic        moving,           // both words hold a transition
    output logic        present,
    output logic        idle
);

  localparam int PRESENT_WORDS = 64;
  localparam int IDLE_WORDS    = 256;

  // STAGE 1: SAMPLE HISTORY
  logic [19:0] now, earlier;
  logic [39:0] samples;

  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      now     <= '0;
      earlier <= '0;
    end else begin
      now     <= pair_data;
      earlier <= now;
    end

  assign samples = {now, earlier};

  // A rising edge is two zeros followed by two ones, so a single wrong sample never adds an edge.
  logic [19:0] rise;
  logic [9:0]  same_first, same_second;
  logic [3:0]  repeats_first, repeats_second;
  logic        change_first, change_second;

  for (genvar i = 0; i < 20; i++) begin : g_rise
    assign rise[i] = !samples[17 + i] && !samples[18 + i] && samples[19 + i] && samples[20 + i];
  end

  assign change_first  = |(samples[29:20] ^ samples[28:19]);
  assign change_second = |(samples[39:30] ^ samples[38:29]);
  assign same_first    = ~(samples[29:20] ^ samples[24:15]);
  assign same_second   = ~(samples[39:30] ^ samples[34:25]);

  assign repeats_first  = 4'(same_first[0]) + 4'(same_first[1]) + 4'(same_first[2]) + 4'(same_first[3])
                        + 4'(same_first[4]) + 4'(same_first[5]) + 4'(same_first[6]) + 4'(same_first[7])
                        + 4'(same_first[8]) + 4'(same_first[9]);
  assign repeats_second = 4'(same_second[0]) + 4'(same_second[1]) + 4'(same_second[2])
                        + 4'(same_second[3]) + 4'(same_second[4]) + 4'(same_second[5])
                        + 4'(same_second[6]) + 4'(same_second[7]) + 4'(same_second[8])
                        + 4'(same_second[9]);

  // STAGE 2: EDGES AND WORD TESTS
  logic [19:0] rise_now, rise_before;
  logic        idle_first, idle_second, moving_first, moving_second;

  // A word is idle with no transition, or when at least 8 of its 10 samples repeat those of the
  // ring cycle before, which is what a dead line gives with the samplers on their own offsets.
  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      rise_now      <= '0;
      rise_before   <= '0;
      idle_first    <= 1'b0;
      idle_second   <= 1'b0;
      moving_first  <= 1'b0;
      moving_second <= 1'b0;
    end else begin
      rise_now      <= rise;
      rise_before   <= rise_now;
      moving_first  <= change_first;
      moving_second <= change_second;
      idle_first    <= !change_first || repeats_first >= 4'd8;
      idle_second   <= !change_second || repeats_second >= 4'd8;
    end

  logic [39:0] rises;
  logic [19:0] close_at, dense_at, gap_at, short_at, long_at;
  logic        too_close, too_dense, too_far, off_period;
  logic [2:0]  count;
  logic [4:0]  first, last;

  assign rises = {rise_now, rise_before};

  // Spacing accepts intervals of 5 to 17 samples, one either side of the 6 to 16 that the ring
  // gives from 0.6 to 1.6 times 500 MHz, but never three 5s in a row. A dead line repeats every 5
  // samples and the 2:1 harmonic averages 5, while three intervals of a ring at 0.6 span 17 or more.
  for (genvar i = 20; i < 40; i++) begin : g_spacing
    assign close_at[i - 20] = rises[i] && |rises[i - 1 -: 4];
    assign dense_at[i - 20] = rises[i] && rises[i - 5] && rises[i - 10] && rises[i - 15];
    assign gap_at[i - 20]   = !(|rises[i -: 17]);

    // period test, every interval exactly 10
    assign short_at[i - 20] = rises[i] && |rises[i - 1 -: 9];
    assign long_at[i - 20]  = !(|rises[i -: 11]);
  end

  assign too_close  = |close_at;
  assign too_dense  = |dense_at;
  assign too_far    = |gap_at;
  assign off_period = |short_at || |long_at || |(rises[39:20] ^ rises[29:10]);

  // Rising edges lie at least four samples apart, so a pair holds five at most.
  assign count = 3'(rise_now[0]) + 3'(rise_now[1]) + 3'(rise_now[2]) + 3'(rise_now[3])
               + 3'(rise_now[4]) + 3'(rise_now[5]) + 3'(rise_now[6]) + 3'(rise_now[7])
               + 3'(rise_now[8]) + 3'(rise_now[9]) + 3'(rise_now[10]) + 3'(rise_now[11])
               + 3'(rise_now[12]) + 3'(rise_now[13]) + 3'(rise_now[14]) + 3'(rise_now[15])
               + 3'(rise_now[16]) + 3'(rise_now[17]) + 3'(rise_now[18]) + 3'(rise_now[19]);

  always_comb begin
    first = 5'd0;
    last  = 5'd0;
    for (int i = 19; i >= 0; i--)
      if (rise_now[i]) first = 5'(i);
    for (int i = 0; i < 20; i++)
      if (rise_now[i]) last = 5'(i);
  end

  // STAGE 3: PAIR FLAGS
  logic spacing_next;

  assign spacing_next = !too_close && !too_dense && !too_far;

  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      edge_count <= '0;
      edge_first <= '0;
      edge_last  <= '0;
      spacing_ok <= 1'b0;
      period_ok  <= 1'b0;
      moving     <= 1'b0;
    end else begin
      edge_count <= count;
      edge_first <= first;
      edge_last  <= last;
      spacing_ok <= spacing_next;
      period_ok  <= !off_period;
      moving     <= moving_first && moving_second;
    end

  // RUN COUNTERS, IN WORDS
  logic [6:0] present_words;
  logic [8:0] idle_words;

  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      present_words <= '0;
      idle_words    <= '0;
    end else begin
      if (restart || !spacing_ok)                 present_words <= '0;
      else if (present_words < 7'(PRESENT_WORDS)) present_words <= present_words + 7'd2;

      if (!idle_second)                   idle_words <= '0;
      else if (!idle_first)               idle_words <= 9'd1;
      else if (idle_words < 9'(IDLE_WORDS)) idle_words <= idle_words + 9'd2;
    end

  assign present = present_words >= 7'(PRESENT_WORDS);
  assign idle    = idle_words >= 9'(IDLE_WORDS);

endmodule
