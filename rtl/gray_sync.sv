`timescale 1ps / 1ps

module gray_sync #(
    parameter int Width = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [Width-1:0] gray,
    output logic [Width-1:0] count
);

  logic [Width-1:0] meta;
  logic [Width-1:0] stable;
  logic [Width-1:0] binary;

  for (genvar k = 0; k < Width; k++) begin : decode
    assign binary[k] = ^stable[Width-1:k];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta   <= '0;
      stable <= '0;
      count  <= '0;
    end else begin
      meta   <= gray;
      stable <= meta;
      count  <= binary;
    end
  end

endmodule
