`timescale 1ps / 1ps

module profile (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [5:0] depth,
    input  logic [7:0] hold,
    output logic [5:0] code,
    output logic       active
);

  logic [7:0] held;
  logic       rising;
  logic       stepping;

  assign stepping = held + 1'b1 >= hold;

  // with enable low the triangle turns down where it is and stops at 0
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= '0;
      active <= 1'b0;
      rising <= 1'b0;
      held   <= '0;
    end else if (!active) begin
      code   <= '0;
      held   <= '0;
      rising <= 1'b1;
      active <= enable && depth != 6'd0 && hold != 8'd0;
    end else if (code == 6'd0 && !enable) begin
      active <= 1'b0;
      held   <= '0;
    end else if (!stepping) begin
      held <= held + 1'b1;
    end else begin
      held <= '0;
      if (rising && enable && code < depth) begin
        code   <= code + 1'b1;
        rising <= code + 1'b1 < depth;
      end else if (code == 6'd0) begin
        rising <= 1'b1;
        active <= enable;
      end else begin
        code   <= code - 1'b1;
        rising <= code == 6'd1;
      end
    end
  end

endmodule
