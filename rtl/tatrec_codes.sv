// Ring DAC codes and the digital integral path with recentring.
`timescale 1ns / 1ps

module tatrec_codes (
    input  logic              clk_ctrl,
    input  logic              rst_n,
    input  logic              load,
    input  logic [6:0]        load_coarse,
    input  logic [5:0]        load_fine,
    input  logic              track,             // integral path on
    input  logic [5:0]        votes_per_step,
    input  logic [4:0]        gain,              // up votes of the pair
    input  logic [4:0]        loss,              // down votes of the pair
    output logic [6:0]        coarse,
    output logic [5:0]        fine,
    output logic              recentred
);

  localparam logic [5:0] FINE_HIGH = 6'd56;
  localparam logic [5:0] FINE_LOW  = 6'd8;

  // ACCUMULATOR
  // The votes of the pair, the votes held over and the threshold go into one sum for each
  // outcome, so each comparison is a single adder tree and no adder feeds another.
  logic signed [6:0] count;       // votes not yet turned into a step
  logic signed [8:0] sum, above, below, under;
  logic signed [6:0] kept, above_kept, below_kept, sum_kept;
  logic              step_up, step_down;

  assign sum   = 9'(count) + $signed({4'b0, gain}) - $signed({4'b0, loss});
  assign above = 9'(count) + $signed({4'b0, gain}) - $signed({4'b0, loss}) - $signed({3'b0, votes_per_step});
  assign below = 9'(count) + $signed({4'b0, gain}) - $signed({4'b0, loss}) + $signed({3'b0, votes_per_step});
  assign under = 9'(count) + $signed({4'b0, gain}) - $signed({4'b0, loss}) + $signed({3'b0, votes_per_step}) - 9'sd1;

  // up at N held votes, down at -N
  assign step_up   = !above[8];
  assign step_down = under[8];

  // the held count saturates at -64 and 63
  assign above_kept = (above > 9'sd63) ? 7'sd63 : 7'(above);
  assign below_kept = (below < -9'sd64) ? -7'sd64 : 7'(below);
  assign sum_kept   = (sum > 9'sd63) ? 7'sd63 : (sum < -9'sd64) ? -7'sd64 : 7'(sum);
  assign kept       = step_up ? above_kept : step_down ? below_kept : sum_kept;

  // NEXT CODES
  // A recentre moves coarse by one and fine by 16 the other way on the same edge. At either end
  // of the coarse range the fine code runs on to its own end instead. Every candidate below
  // depends on the codes alone, so the late step decision only selects. The fine candidates are
  // tables because synthesis otherwise merges their adders into one behind that selection.
  logic       recentre_up, recentre_down, recentre;
  logic [6:0] coarse_moved;
  logic [5:0] fine_up, fine_down, fine_plus, fine_minus, fine_wrap_down, fine_wrap_up;

  assign recentre_up   = fine >= FINE_HIGH && coarse != 7'd127;
  assign recentre_down = fine <= FINE_LOW && coarse != 7'd0;
  assign coarse_moved  = recentre_up ? coarse + 7'd1 : coarse - 7'd1;
  assign recentre      = (step_up && recentre_up) || (step_down && recentre_down);

  always_comb begin
    fine_plus      = fine;
    fine_minus     = fine;
    fine_wrap_down = fine;
    fine_wrap_up   = fine;
    for (int code = 0; code < 64; code++)
      if (fine == 6'(code)) begin
        fine_plus      = (code == 63) ? 6'd63 : 6'(code + 1);
        fine_minus     = (code == 0) ? 6'd0 : 6'(code - 1);
        fine_wrap_down = 6'((code - 15) & 63);
        fine_wrap_up   = 6'((code + 15) & 63);
      end
  end

  assign fine_up   = recentre_up ? fine_wrap_down : fine_plus;
  assign fine_down = recentre_down ? fine_wrap_up : fine_minus;

  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      coarse    <= 7'd64;
      fine      <= 6'd32;
      count     <= '0;
      recentred <= 1'b0;
    end else if (load) begin
      coarse    <= load_coarse;
      fine      <= load_fine;
      count     <= '0;
      recentred <= 1'b0;
    end else if (!track) begin
      count     <= '0;
      recentred <= 1'b0;
    end else begin
      count     <= kept;
      recentred <= recentre;
      if (recentre) coarse <= coarse_moved;
      if (step_up)        fine <= fine_up;
      else if (step_down) fine <= fine_down;
    end

endmodule
