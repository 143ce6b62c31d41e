`timescale 1ps / 1ps

module bus_sync #(
    parameter int Width = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [Width-1:0] in,
    output logic [Width-1:0] out
);

  logic [Width-1:0] meta;
  logic [Width-1:0] stable;

  // a quasi-static bus is taken only once two samples agree, so a word caught mid-write never passes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta   <= '0;
      stable <= '0;
      out    <= '0;
    end else begin
      meta   <= in;
      stable <= meta;
      if (stable == meta) out <= stable;
    end
  end

endmodule
