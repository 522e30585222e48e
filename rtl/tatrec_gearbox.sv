// Controller clock and the 10 to 20 bit gearbox, both on the word clock.
`timescale 1ns / 1ps

module tatrec_gearbox (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [9:0]  data,
    output logic        clk_ctrl,
    output logic [19:0] pair_data
);

  logic [9:0] first_data;
  logic       second;       // the word at the inputs completes a pair

  // second toggles with clk_ctrl from its own flop, so the clock net drives no logic on clk_word.
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      clk_ctrl <= 1'b0;
      second   <= 1'b0;
    end else begin
      clk_ctrl <= ~clk_ctrl;
      second   <= ~second;
    end

  // The pair loads on the word edge where clk_ctrl falls, so it is steady for a whole word on
  // both sides of every clk_ctrl rising edge. Logic on clk_ctrl reads only registers of this kind.
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      first_data <= '0;
      pair_data  <= '0;
    end else if (second) begin
      pair_data <= {data, first_data};
    end else begin
      first_data <= data;
    end

endmodule
