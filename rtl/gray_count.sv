`timescale 1ps / 1ps

module gray_count #(
    parameter int Width = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [Width-1:0] gray
);

  logic [Width-1:0] count;
  logic [Width-1:0] next;

  assign next = count + 1'b1;

  // gray is a register of its own, so the other domain never sees a decode glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end
  end

endmodule
