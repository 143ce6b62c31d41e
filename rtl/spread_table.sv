`timescale 1ps / 1ps

module spread_table (
    input  logic [4:0] n,
    input  logic [5:0] depth_override,
    input  logic [7:0] hold_override,
    output logic [5:0] depth,
    output logic [7:0] hold
);

  logic [5:0] table_depth;
  logic [7:0] table_hold;

  // D = round(3.1 N) and H = round(3968 / D), so f_mod stays within 31.4 to 31.7 kHz
  always_comb begin
    case (n)
      5'd10:   {table_depth, table_hold} = {6'd31, 8'd128};
      5'd11:   {table_depth, table_hold} = {6'd34, 8'd117};
      5'd12:   {table_depth, table_hold} = {6'd37, 8'd107};
      5'd13:   {table_depth, table_hold} = {6'd40, 8'd99};
      5'd14:   {table_depth, table_hold} = {6'd43, 8'd92};
      5'd15:   {table_depth, table_hold} = {6'd47, 8'd84};
      5'd16:   {table_depth, table_hold} = {6'd50, 8'd79};
      5'd17:   {table_depth, table_hold} = {6'd53, 8'd75};
      5'd18:   {table_depth, table_hold} = {6'd56, 8'd71};
      5'd19:   {table_depth, table_hold} = {6'd59, 8'd67};
      default: {table_depth, table_hold} = {6'd62, 8'd64};
    endcase
  end

  assign depth = depth_override != 6'd0 ? depth_override : table_depth;
  assign hold  = hold_override != 8'd0 ? hold_override : table_hold;

endmodule
