// Register block on the controller clock.
`timescale 1ns / 1ps

module tatrec_regs (
    input  logic        clk_ctrl,
    input  logic        rst_n,
    input  logic [5:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,

    // status
    input  logic [2:0]  state,
    input  logic        lock,
    input  logic        cp_en,
    input  logic        present,
    input  logic        prbs_synced,
    input  logic [6:0]  coarse,
    input  logic [5:0]  fine,
    input  logic [2:0]  retries,
    input  logic [7:0]  lock_losses,
    input  logic [15:0] prbs_errors,
    output logic        prbs_clear,

    // settings
    output logic [1:0]  boost,
    output logic [7:0]  coarse_timeout,
    output logic [7:0]  fine_timeout,
    output logic [7:0]  settle_words,
    output logic [5:0]  votes_fine,
    output logic [5:0]  votes_locked,
    output logic [7:0]  fine_lsb
);

  localparam logic [5:0] STATUS         = 6'h00;
  localparam logic [5:0] COARSE         = 6'h01;
  localparam logic [5:0] FINE           = 6'h02;
  localparam logic [5:0] RETRIES        = 6'h03;
  localparam logic [5:0] LOCK_LOSSES    = 6'h04;
  localparam logic [5:0] PRBS_LOW       = 6'h05;
  localparam logic [5:0] PRBS_HIGH      = 6'h06;
  localparam logic [5:0] PRBS_CONTROL   = 6'h07;
  localparam logic [5:0] BOOST          = 6'h08;
  localparam logic [5:0] COARSE_TIMEOUT = 6'h09;
  localparam logic [5:0] FINE_TIMEOUT   = 6'h0A;
  localparam logic [5:0] SETTLE_WORDS   = 6'h0B;
  localparam logic [5:0] VOTES_FINE     = 6'h0C;
  localparam logic [5:0] VOTES_LOCKED   = 6'h0D;
  localparam logic [5:0] FINE_LSB       = 6'h0E;

  // WRITES
  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      boost          <= 2'd3;
      coarse_timeout <= 8'd32;
      fine_timeout   <= 8'd64;
      settle_words   <= 8'd24;
      votes_fine     <= 6'd8;
      votes_locked   <= 6'd16;
      fine_lsb       <= 8'd40;
      prbs_clear     <= 1'b0;
    end else begin
      prbs_clear <= reg_we && reg_addr == PRBS_CONTROL && reg_wdata[0];
      if (reg_we)
        case (reg_addr)
          BOOST:          boost          <= reg_wdata[1:0];
          COARSE_TIMEOUT: coarse_timeout <= reg_wdata;
          FINE_TIMEOUT:   fine_timeout   <= reg_wdata;
          SETTLE_WORDS:   settle_words   <= reg_wdata;
          VOTES_FINE:     votes_fine     <= reg_wdata[5:0];
          VOTES_LOCKED:   votes_locked   <= reg_wdata[5:0];
          FINE_LSB:       fine_lsb       <= reg_wdata;
          default: ;
        endcase
    end

  // READS
  // The error count is 16 bits wide. Reading the low byte holds the high byte until it is read.
  logic [7:0] prbs_high_held;

  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      reg_rdata      <= '0;
      prbs_high_held <= '0;
    end else begin
      if (!reg_we && reg_addr == PRBS_LOW) prbs_high_held <= prbs_errors[15:8];
      case (reg_addr)
        STATUS:         reg_rdata <= {1'b0, prbs_synced, present, cp_en, lock, state};
        COARSE:         reg_rdata <= {1'b0, coarse};
        FINE:           reg_rdata <= {2'b00, fine};
        RETRIES:        reg_rdata <= {5'b00000, retries};
        LOCK_LOSSES:    reg_rdata <= lock_losses;
        PRBS_LOW:       reg_rdata <= prbs_errors[7:0];
        PRBS_HIGH:      reg_rdata <= prbs_high_held;
        BOOST:          reg_rdata <= {6'b000000, boost};
        COARSE_TIMEOUT: reg_rdata <= coarse_timeout;
        FINE_TIMEOUT:   reg_rdata <= fine_timeout;
        SETTLE_WORDS:   reg_rdata <= settle_words;
        VOTES_FINE:     reg_rdata <= {2'b00, votes_fine};
        VOTES_LOCKED:   reg_rdata <= {2'b00, votes_locked};
        FINE_LSB:       reg_rdata <= fine_lsb;
        default:        reg_rdata <= '0;
      endcase
    end

endmodule
