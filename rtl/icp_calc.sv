`timescale 1ps / 1ps

module icp_calc (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic        [15:0] cal_gain,
    input  logic signed [12:0] diff,
    output logic               done,
    output logic        [16:0] quotient,
    output logic               fail
);

  localparam int Lowest = 14;
  localparam int Highest = 56;

  logic        busy;
  logic        no_gain;
  logic [16:0] dividend;
  logic [11:0] divisor;
  logic [12:0] remainder;
  logic [13:0] shifted;
  logic  [4:0] bit_index;
  logic        last;

  // restoring division, one quotient bit a cycle, so no long carry chain sits in a 4 ns cycle
  assign shifted = {remainder, dividend[bit_index]};
  assign last    = bit_index == 5'd0;
  assign fail    = no_gain || quotient < 17'(Lowest) || quotient > 17'(Highest);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      dividend  <= '0;
      divisor   <= '0;
      remainder <= '0;
      bit_index <= '0;
      done      <= 1'b0;
      quotient  <= '0;
      no_gain   <= 1'b1;
    end else begin
      done <= 1'b0;
      if (start) begin
        quotient  <= '0;
        remainder <= '0;
        bit_index <= 5'd16;
        if (diff <= 0) begin
          busy <= 1'b0;
          done    <= 1'b1;
          no_gain <= 1'b1;
        end else begin
          busy     <= 1'b1;
          no_gain  <= 1'b0;
          divisor  <= 12'(diff);
          dividend <= {1'b0, cal_gain} + 17'(diff >>> 1);
        end
      end else if (busy) begin
        if (shifted >= {2'b0, divisor}) begin
          remainder <= 13'(shifted - {2'b0, divisor});
          quotient[bit_index] <= 1'b1;
        end else remainder <= 13'(shifted);
        if (last) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else bit_index <= bit_index - 1'b1;
      end
    end
  end

endmodule
