`timescale 1ps / 1ps

module ctrl_cosim (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        spread_en,
    input  logic  [4:0] cfg_n,
    input  logic  [3:0] cfg_band,
    input  logic  [5:0] cfg_icp,
    input  logic  [6:0] cfg_code,
    output logic  [4:0] ptr,
    output logic  [4:0] n,
    output logic [14:0] seg,
    output logic  [5:0] icp
);

  localparam logic [3:0] Control = 4'h0;
  localparam logic [3:0] Ratio = 4'h1;
  localparam logic [3:0] Pump = 4'h3;
  localparam logic [3:0] Band = 4'h4;
  localparam logic [3:0] Test = 4'h7;

  logic        power_on_n = 1'b1;
  logic        setup_clk = 1'b0;
  logic        setup_done = 1'b0;
  logic        clk;
  logic  [1:0] spread_meta;
  logic  [1:0] turn;
  logic  [5:0] code;
  logic        reg_we;
  logic  [3:0] reg_addr;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  logic        bias_en;
  logic        bias_fast;
  logic        pump_en;
  logic        force_lo;
  logic        force_mid;
  logic        force_hi;
  logic        div_rst;
  logic        lock;
  logic        cal_fail;
  logic  [3:0] band;

  // d_cosim sets every input to 0 before the first process waits, so the core gets its own reset
  // pulse, and its own clock burst to take the presets before any bench clock runs. The presets hold
  // the loop closed from the burst on, so the fixed modulator input acts from the divider's first
  // edges. The clk_fb domain stays in reset until then because the bench holds the divider in reset,
  // so the rst_n pin is not used.
  initial begin
    #1 power_on_n = 1'b0;
    #1 power_on_n = 1'b1;
    #8;
    repeat (32) #2 setup_clk = ~setup_clk;
    setup_done = 1'b1;
  end

  assign clk  = setup_done ? clk_ref : setup_clk;
  assign code = cfg_code > 7'd63 ? 6'd63 : cfg_code[5:0];

  // presets written in turn on every clock, n only when it differs because a write restarts the sequence
  always_ff @(negedge clk or negedge power_on_n) begin
    if (!power_on_n) begin
      spread_meta <= '0;
      turn        <= '0;
      reg_we      <= 1'b0;
      reg_addr    <= Control;
      reg_wdata   <= '0;
    end else begin
      spread_meta <= {spread_meta[0], spread_en};
      turn        <= turn + 1'b1;
      reg_we      <= 1'b1;
      if (n != cfg_n && cfg_n >= 5'd10 && cfg_n <= 5'd20) begin
        reg_addr  <= Ratio;
        reg_wdata <= {11'd0, cfg_n};
      end else begin
        case (turn)
          2'd0: {reg_addr, reg_wdata} <= {Band, 1'b1, 11'd0, cfg_band};
          2'd1: {reg_addr, reg_wdata} <= {Pump, 1'b1, 9'd0, cfg_icp};
          2'd2: {reg_addr, reg_wdata} <= {Test, 8'd0, 1'b1, 1'b1, code};
          default: {reg_addr, reg_wdata} <= {Control, 14'd0, 1'b0, spread_meta[1]};
        endcase
      end
    end
  end

  spreadclock_ctrl core (
      .clk_ref  (clk),
      .clk_fb   (clk_fb),
      .rst_n    (power_on_n),
      .reg_we   (reg_we),
      .reg_addr (reg_addr),
      .reg_wdata(reg_wdata),
      .reg_rdata(reg_rdata),
      .ptr      (ptr),
      .n        (n),
      .band     (band),
      .seg      (seg),
      .icp      (icp),
      .bias_en  (bias_en),
      .bias_fast(bias_fast),
      .pump_en  (pump_en),
      .force_lo (force_lo),
      .force_mid(force_mid),
      .force_hi (force_hi),
      .div_rst  (div_rst),
      .lock     (lock),
      .cal_fail (cal_fail)
  );

endmodule
