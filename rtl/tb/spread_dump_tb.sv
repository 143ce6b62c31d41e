`timescale 1ps / 1ps

module spread_dump_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_we = 1'b0;
  logic  [3:0] reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic  [4:0] ptr;
  logic  [4:0] n;
  logic  [3:0] band;
  logic [14:0] seg;
  logic  [5:0] icp;
  logic        bias_en;
  logic        bias_fast;
  logic        pump_en;
  logic        force_lo;
  logic        force_mid;
  logic        force_hi;
  logic        div_rst;
  logic        lock;
  logic        cal_fail;
  int          ratio = 20;
  int          errors = 0;
  int          lines;
  int          y;
  int          m;
  int          peak = 0;
  int          steps = 0;
  int          codes = 0;
  logic  [4:0] last;

  spreadclock_ctrl dut (
      .clk_ref(clk),
      .clk_fb (clk),
      .*
  );

  always #2000 clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      if (errors <= 20) $display("FAIL: %s", what);
    end
  endtask

  task automatic write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  // one line a clk_fb cycle: the step taken at the rising edge, the pointer after it, and the profile code before it
  initial begin
    void'($value$plusargs("n=%d", ratio));
    #1000 rst_n = 1'b0;
    #4000 rst_n = 1'b1;
    write(4'h1, 16'(ratio));
    write(4'h7, 16'h0080);
    write(4'h0, 16'h0003);
    while (!dut.profile_active) @(negedge clk);
    lines = 4 * int'(dut.depth_fb) * int'(dut.hold_fb);
    $display("spread_dump n %0d depth %0d hold %0d cycles %0d", ratio, dut.depth_fb, dut.hold_fb, lines);
    repeat (lines) begin
      m    = int'(dut.code);
      last = ptr;
      @(posedge clk);
      #1 y = (int'(last) - int'(ptr) + 20) % 20;
      if (y == 19) y = -1;
      $display("%0d %0d %0d", y, ptr, m);
      check(y >= -1 && y <= 3, $sformatf("step %0d", y));
      if (m > peak) peak = m;
      steps += y;
      codes += m;
      @(negedge clk);
    end
    check(peak == (31 * ratio + 5) / 10, $sformatf("peak code %0d", peak));
    check(steps * 32 >= codes - 64 && steps * 32 <= codes + 64, $sformatf("%0d steps for %0d codes in 1/32", steps, codes));
    if (errors == 0) $display("PASS spread_dump_tb");
    else $display("FAILED spread_dump_tb: %0d errors", errors);
    $finish;
  end

endmodule
