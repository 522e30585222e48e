// PRBS7 checker on the 20-bit received words, seeded from the line.
`timescale 1ns / 1ps

module tatrec_prbs (
    input  logic        clk_ctrl,
    input  logic        rst_n,
    input  logic [19:0] bits,          // bit 0 first in time
    input  logic        clear,
    output logic        synced,
    output logic [15:0] errors
);

  localparam logic [4:0] SYNC_LOSS = 5'd6;    // mismatches in one word that drop sync

  logic [6:0]  history;
  logic [26:0] expected;
  logic [19:0] mismatch;
  logic [4:0]  mismatches, mismatch_count;
  logic [6:0]  seed, next_history;
  logic        seeded, compared, counted, generation, compared_generation, counted_generation;

  // x^7 + x^6 + 1: every bit is the XOR of the bits 6 and 7 before it. history[k] holds the
  // bit k + 1 places before the word, and expected[7 + i] is bit i of the word.
  for (genvar k = 0; k < 7; k++) begin : g_history
    assign expected[6 - k] = history[k];
  end

  for (genvar m = 7; m < 27; m++) begin : g_expected
    assign expected[m] = expected[m - 6] ^ expected[m - 7];
  end

  assign seed         = {bits[13], bits[14], bits[15], bits[16], bits[17], bits[18], bits[19]};
  assign next_history = {expected[20], expected[21], expected[22], expected[23], expected[24],
                         expected[25], expected[26]};

  // SEED AND COMPARE
  // The checker loads its state from the line, then runs on its own, so a bit error is
  // counted once. A generation bit marks the words compared after each new seed.
  logic reseed;

  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      history             <= '0;
      seeded              <= 1'b0;
      generation          <= 1'b0;
      mismatch            <= '0;
      compared            <= 1'b0;
      compared_generation <= 1'b0;
    end else if (!seeded || reseed) begin
      compared <= 1'b0;
      if (seed != 7'd0) begin
        history    <= seed;
        seeded     <= 1'b1;
        generation <= !generation;
      end else begin
        seeded <= 1'b0;
      end
    end else begin
      mismatch            <= expected[26:7] ^ bits;
      history             <= next_history;
      compared            <= 1'b1;
      compared_generation <= generation;
    end

  // COUNT
  assign mismatch_count = 5'(mismatch[0]) + 5'(mismatch[1]) + 5'(mismatch[2]) + 5'(mismatch[3])
                        + 5'(mismatch[4]) + 5'(mismatch[5]) + 5'(mismatch[6]) + 5'(mismatch[7])
                        + 5'(mismatch[8]) + 5'(mismatch[9]) + 5'(mismatch[10]) + 5'(mismatch[11])
                        + 5'(mismatch[12]) + 5'(mismatch[13]) + 5'(mismatch[14]) + 5'(mismatch[15])
                        + 5'(mismatch[16]) + 5'(mismatch[17]) + 5'(mismatch[18]) + 5'(mismatch[19]);

  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      mismatches         <= '0;
      counted            <= 1'b0;
      counted_generation <= 1'b0;
    end else begin
      mismatches         <= mismatch_count;
      counted            <= compared;
      counted_generation <= compared_generation;
    end

  // A word from an older seed is dropped. Sync is won by one clean word and lost by a
  // word with SYNC_LOSS mismatches or more.
  logic current;

  assign current = counted && counted_generation == generation;
  assign reseed  = current && (synced ? mismatches >= SYNC_LOSS : mismatches != 5'd0);

  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      synced <= 1'b0;
      errors <= '0;
    end else begin
      if (current) synced <= (mismatches < SYNC_LOSS) && (synced || mismatches == 5'd0);

      if (clear)
        errors <= '0;
      else if (current && synced && mismatches < SYNC_LOSS)
        errors <= (errors > 16'hFFFF - 16'(mismatches)) ? 16'hFFFF : errors + 16'(mismatches);
    end

endmodule
