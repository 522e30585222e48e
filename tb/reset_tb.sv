`timescale 1ns / 1ps

module reset_tb;

  logic        clk_word = 1'b0;
  logic        rst_n = 1'b1;
  logic [9:0]  data, edges;
  logic [5:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic        reg_we;

  logic        ring_en, cp_en, lock, clk_ctrl, rx_valid;
  logic [6:0]  coarse;
  logic [5:0]  fine;
  logic [1:0]  boost;
  logic [19:0] rx_data;
  logic [7:0]  reg_rdata;

  // Inputs other than rst_n stay undriven, so no output can owe its value to them.
  tatrec_ctrl dut (
      .clk_word (clk_word),
      .rst_n    (rst_n),
      .data     (data),
      .\edge    (edges),
      .ring_en  (ring_en),
      .coarse   (coarse),
      .fine     (fine),
      .cp_en    (cp_en),
      .boost    (boost),
      .lock     (lock),
      .clk_ctrl (clk_ctrl),
      .rx_data  (rx_data),
      .rx_valid (rx_valid),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_we   (reg_we),
      .reg_rdata(reg_rdata)
  );

  logic [53:0] outputs;
  int          unknown, wrong, edges_seen;

  assign outputs = {ring_en, coarse, fine, cp_en, boost, lock, clk_ctrl, rx_data, rx_valid, reg_rdata};

  always @(clk_word) edges_seen++;

  // CHECK
  task automatic check(input string moment, input logic ring_en_expected);
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) unknown++;
    if (ring_en !== ring_en_expected) wrong++;
    if (coarse !== 7'd64) wrong++;
    if (fine !== 6'd32) wrong++;
    if (cp_en !== 1'b0) wrong++;
    if (lock !== 1'b0) wrong++;
    if (clk_ctrl !== 1'b0) wrong++;
    if (rx_valid !== 1'b0) wrong++;
    if (boost !== 2'd3) wrong++;
    $display("%s: ring_en=%b coarse=%0d fine=%0d cp_en=%b lock=%b boost=%0d clk_ctrl=%b rx_valid=%b", moment,
             ring_en, coarse, fine, cp_en, lock, boost, clk_ctrl, rx_valid);
  endtask

  // The word clock never moves. rst_n falls at 1 ns, the outputs are read while it is held
  // and again after it is released.
  initial begin
    unknown    = 0;
    wrong      = 0;
    edges_seen = 0;
    #1 rst_n = 1'b0;
    #10 check("reset held", 1'b0);
    rst_n = 1'b1;
    #10 check("reset released, no clock", 1'b1);
    if (edges_seen != 0) wrong++;
    $display("unknown_outputs = %0d", unknown);
    $display("wrong_outputs = %0d", wrong);
    $finish;
  end

endmodule
