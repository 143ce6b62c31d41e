`timescale 1ps / 1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic  [3:0] addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic  [4:0] n,
    output logic        n_written,
    output logic        spread_en,
    output logic        relock_en,
    output logic  [5:0] depth_override,
    output logic  [7:0] hold_override,
    output logic  [5:0] icp_override,
    output logic        icp_override_en,
    output logic  [3:0] band_override,
    output logic        band_override_en,
    output logic [15:0] cal_gain,
    output logic  [3:0] lock_windows,
    output logic  [3:0] loss_windows,
    output logic  [1:0] lock_tolerance,
    output logic  [5:0] fixed_code,
    output logic        fixed_en,
    output logic        loop_hold,

    input logic        lock,
    input logic        lost,
    input logic        cal_fail,
    input logic  [3:0] state,
    input logic  [3:0] band,
    input logic  [5:0] icp,
    input logic [11:0] count_lo,
    input logic [11:0] count_hi
);

  // icp = cal_gain / (C_hi - C_lo) holds Icp Kvco / N at the loop's design value
  localparam logic [15:0] CalGainReset = 16'd2530;

  localparam logic [3:0] Control = 4'h0;
  localparam logic [3:0] Ratio = 4'h1;
  localparam logic [3:0] Profile = 4'h2;
  localparam logic [3:0] Pump = 4'h3;
  localparam logic [3:0] Band = 4'h4;
  localparam logic [3:0] Gain = 4'h5;
  localparam logic [3:0] Lock = 4'h6;
  localparam logic [3:0] Test = 4'h7;
  localparam logic [3:0] Status = 4'h8;
  localparam logic [3:0] Code = 4'h9;
  localparam logic [3:0] CountLo = 4'hA;
  localparam logic [3:0] CountHi = 4'hB;

  logic lost_lock;
  logic ratio_ok;

  assign ratio_ok = wdata[4:0] >= 5'd10 && wdata[4:0] <= 5'd20;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n                <= 5'd20;
      n_written        <= 1'b0;
      spread_en        <= 1'b0;
      relock_en        <= 1'b1;
      depth_override   <= '0;
      hold_override    <= '0;
      icp_override     <= 6'd32;
      icp_override_en  <= 1'b0;
      band_override    <= 4'd8;
      band_override_en <= 1'b0;
      cal_gain         <= CalGainReset;
      lock_windows     <= 4'd8;
      loss_windows     <= 4'd2;
      lock_tolerance   <= 2'd1;
      fixed_code       <= '0;
      fixed_en         <= 1'b0;
      loop_hold        <= 1'b0;
      lost_lock        <= 1'b0;
    end else begin
      n_written <= 1'b0;
      if (we) begin
        case (addr)
          Control: {relock_en, spread_en} <= wdata[1:0];
          Ratio:
          if (ratio_ok) begin
            n         <= wdata[4:0];
            n_written <= 1'b1;
          end
          Profile: {hold_override, depth_override} <= {wdata[15:8], wdata[5:0]};
          Pump:    {icp_override_en, icp_override} <= {wdata[15], wdata[5:0]};
          Band:    {band_override_en, band_override} <= {wdata[15], wdata[3:0]};
          Gain:    cal_gain <= wdata;
          Lock:    {lock_tolerance, loss_windows, lock_windows} <= wdata[9:0];
          Test:    {loop_hold, fixed_en, fixed_code} <= wdata[7:0];
          Status:  lost_lock <= 1'b0;
          default: ;
        endcase
      end
      if (lost) lost_lock <= 1'b1;
    end
  end

  always_comb begin
    case (addr)
      Control: rdata = {14'd0, relock_en, spread_en};
      Ratio:   rdata = {11'd0, n};
      Profile: rdata = {hold_override, 2'd0, depth_override};
      Pump:    rdata = {icp_override_en, 9'd0, icp_override};
      Band:    rdata = {band_override_en, 11'd0, band_override};
      Gain:    rdata = cal_gain;
      Lock:    rdata = {6'd0, lock_tolerance, loss_windows, lock_windows};
      Test:    rdata = {8'd0, loop_hold, fixed_en, fixed_code};
      Status:  rdata = {4'd0, band, state, 1'b0, cal_fail, lost_lock, lock};
      Code:    rdata = {10'd0, icp};
      CountLo: rdata = {4'd0, count_lo};
      CountHi: rdata = {4'd0, count_hi};
      default: rdata = '0;
    endcase
  end

endmodule
