`timescale 1ps / 1ps

module reset_tb;

  localparam int Cycles = 10000;

  logic        clk_ref = 1'b0;
  logic        clk_fb;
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
  logic [64:0] outputs;
  logic [64:0] unknown;
  int          total = 0;
  int          errors = 0;

  spreadclock_ctrl dut (.*);

  always #2000 clk_ref = ~clk_ref;

  assign outputs = {reg_rdata, ptr, n, band, seg, icp, bias_en, bias_fast, pump_en, force_lo, force_mid, force_hi, div_rst, lock, cal_fail};

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      if (errors <= 20) $display("FAIL: %s", what);
    end
  endtask

  // every register is read in turn, so reg_rdata covers the whole map
  task automatic run(input logic level);
    int count;
    clk_fb  = level;
    rst_n   = 1'b1;
    unknown = '0;
    #10000 rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    repeat (Cycles) begin
      @(negedge clk_ref);
      reg_addr = reg_addr + 1'b1;
      #1000;
      for (int k = 0; k < $bits(outputs); k++) if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknown[k] = 1'b1;
    end
    count = $countones(unknown);
    total += count;
    $display("clk_fb held at %0d: %0d unknown output bits (%b)", level, count, unknown);
    check(clk_fb === level, "clk_fb moved");
    check(ptr == 5'd0 && dut.fb_rst_n == 1'b0, $sformatf("ptr %0d with clk_fb still", ptr));
    check(cal_fail && force_mid && !force_lo && !force_hi && !pump_en,
          "with no fb the sequencer did not end at vref_mid with cal_fail set");
  endtask

  initial begin
    run(1'b0);
    run(1'b1);
    $display("unknown_outputs = %0d", total);
    check(total == 0, "outputs unknown after reset");
    if (errors == 0) $display("PASS reset_tb");
    else $display("FAILED reset_tb: %0d errors", errors);
    $finish;
  end

endmodule
