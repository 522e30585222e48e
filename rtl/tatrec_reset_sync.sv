// Reset for the controller, asserted at once and released on the ring's word clock.
`timescale 1ns / 1ps

module tatrec_reset_sync (
    input  logic clk_word,
    input  logic rst_n,
    output logic rst_word_n
);

  logic armed;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      armed      <= 1'b0;
      rst_word_n <= 1'b0;
    end else begin
      armed      <= 1'b1;
      rst_word_n <= armed;
    end

endmodule
