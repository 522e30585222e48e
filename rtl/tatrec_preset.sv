// Fine code preset from the last search measurement, by shift and add over a few dozen cycles.
`timescale 1ns / 1ps

module tatrec_preset (
    input  logic               clk_ctrl,
    input  logic               rst_n,
    input  logic               start,
    input  logic signed [11:0] error_sum,
    input  logic [7:0]         intervals,
    input  logic [7:0]         fine_lsb,       // fine step, 0.001 % units
    output logic               done,
    output logic [5:0]         fine
);

  // The ring is off by error_sum / (10 intervals), so it needs
  //   steps = error_sum * 10000 / (intervals * fine_lsb)
  // fine steps, rounded, with the sign of the error reversed. Products and quotient are formed
  // one bit a cycle, so no adder is wider than 18 bits.
  localparam logic [13:0] SCALE = 14'd10000;

  typedef enum logic [2:0] {
    IDLE, DIVISOR, DIVIDEND, DIVIDE, FINISH
  } phase_t;

  phase_t      phase;
  logic [4:0]  index;
  logic [13:0] multiplicand;
  logic [14:0] high;            // product so far, upper part
  logic [7:0]  low;             // multiplier bits still to use, then the lower product bits
  logic [15:0] divisor;
  logic [22:0] dividend;        // product with a zero below it, for the half step
  logic [16:0] remainder;
  logic [8:0]  quotient;        // in half steps
  logic        fast, overflow;
  logic [11:0] error_size;
  logic [7:0]  magnitude;
  logic [14:0] high_next;
  logic [21:0] product;
  logic [16:0] shifted;
  logic [17:0] trial;
  logic [8:0]  steps;

  assign error_size = error_sum[11] ? 12'(-error_sum) : 12'(error_sum);
  assign magnitude  = error_size > 12'd255 ? 8'd255 : error_size[7:0];
  assign high_next  = low[0] ? high + {1'b0, multiplicand} : high;
  assign product    = {high_next, low[7:1]};
  assign shifted    = {remainder[15:0], dividend[22]};
  assign trial      = {1'b0, shifted} - {2'b00, divisor};
  assign steps      = (quotient + 9'd1) >> 1;

  always_ff @(posedge clk_ctrl or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      index        <= '0;
      multiplicand <= '0;
      high         <= '0;
      low          <= '0;
      divisor      <= '0;
      dividend     <= '0;
      remainder    <= '0;
      quotient     <= '0;
      fast         <= 1'b0;
      overflow     <= 1'b0;
      done         <= 1'b0;
      fine         <= 6'd32;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start) begin
            fast         <= !error_sum[11] && error_sum != 12'sd0;
            multiplicand <= {6'b000000, intervals};
            high         <= '0;
            low          <= fine_lsb;
            index        <= '0;
            phase        <= DIVISOR;
          end

        // shift and add, the product moving down one place a cycle
        DIVISOR, DIVIDEND: begin
          {high, low} <= {high_next, low} >> 1;
          index       <= index + 5'd1;
          if (index == 5'd7) begin
            index <= '0;
            if (phase == DIVISOR) begin
              divisor      <= product[15:0];
              multiplicand <= SCALE;
              high         <= '0;
              low          <= magnitude;
              phase        <= DIVIDEND;
            end else begin
              dividend  <= {product, 1'b0};
              remainder <= '0;
              quotient  <= '0;
              overflow  <= 1'b0;
              phase     <= DIVIDE;
            end
          end
        end

        // restoring division, one quotient bit a cycle from the top of the dividend down
        DIVIDE: begin
          dividend <= dividend << 1;
          index    <= index + 5'd1;
          if (!trial[17]) begin
            remainder <= trial[16:0];
            if (index < 5'd14) overflow <= 1'b1;
            else               quotient <= {quotient[7:0], 1'b1};
          end else begin
            remainder <= shifted;
            if (index >= 5'd14) quotient <= {quotient[7:0], 1'b0};
          end
          if (index == 5'd22) phase <= FINISH;
        end

        // round the half steps, then keep the code in range
        FINISH: begin
          if (fast)
            fine <= (overflow || steps > 9'd32) ? 6'd0 : 6'(9'd32 - steps);
          else
            fine <= (overflow || steps > 9'd31) ? 6'd63 : 6'(9'd32 + steps);
          done  <= 1'b1;
          phase <= IDLE;
        end

        default: phase <= IDLE;
      endcase
    end

endmodule
