`timescale 1ps / 1ps

module ctrl_tb;

  logic        clk_ref = 1'b0;
  logic        clk_fb;
  logic        rst_n;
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
  logic        running = 1'b0;
  int          errors = 0;
  int          first_move;
  int          step;
  int          total;
  logic  [4:0] last;

  spreadclock_ctrl dut (.*);

  always #2000 clk_ref = ~clk_ref;
  always #2000 if (running) clk_fb = ~clk_fb;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      if (errors <= 20) $display("FAIL: %s", what);
    end
  endtask

  task automatic write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge clk_ref);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [3:0] addr, input logic [15:0] expected, input string name);
    @(negedge clk_ref);
    reg_addr = addr;
    #1 check(reg_rdata === expected, $sformatf("%s reads %h, expected %h", name, reg_rdata, expected));
  endtask

  task automatic outputs_known(input string when);
    check((^{reg_rdata, ptr, n, band, seg, icp, bias_en, bias_fast, pump_en, force_lo, force_mid, force_hi, div_rst, lock, cal_fail}) !== 1'bx,
          $sformatf("unknown output %s", when));
    check((^{dut.fb_rst_n, dut.spread_fb, dut.modulator.acc1, dut.modulator.acc2, dut.modulator.carry2_last}) !== 1'bx,
          $sformatf("unknown state %s", when));
  endtask

  task automatic edge_count_to_move(output int count);
    count = 0;
    while (ptr == 5'd0 && count < 24) begin
      @(posedge clk_fb);
      count++;
      #1;
    end
  endtask

  // closed-loop test mode with the modulator at 62/32
  task automatic hold_at_peak();
    write(4'h4, 16'h8009);
    write(4'h3, 16'h8028);
    write(4'h7, 16'h00fe);
    write(4'h0, 16'h0003);
    repeat (4) @(posedge clk_ref);
  endtask

  initial begin
    // reset from power-up with clk_fb held low
    clk_fb = 1'b0;
    #10000 rst_n = 1'b0;
    #10000 outputs_known("in reset, clk_fb low");
    check(ptr == 5'd0 && div_rst && !bias_en && !pump_en && !force_lo && !force_mid && !force_hi, "reset values");
    rst_n = 1'b1;
    #10000 outputs_known("after release, clk_fb still low");

    // register map at reset
    read(4'h0, 16'h0002, "control");
    read(4'h1, 16'd20, "ratio");
    read(4'h2, 16'h0000, "profile");
    read(4'h3, 16'h0020, "pump");
    read(4'h4, 16'h0008, "band");
    read(4'h5, 16'd2530, "cal_gain");
    read(4'h6, 16'h0128, "lock");
    read(4'h7, 16'h0000, "test");
    read(4'hc, 16'h0000, "unused");
    write(4'h1, 16'd9);
    read(4'h1, 16'd20, "ratio after writing 9");
    write(4'h1, 16'd21);
    read(4'h1, 16'd20, "ratio after writing 21");
    write(4'h1, 16'd15);
    read(4'h1, 16'd15, "ratio after writing 15");
    check(n == 5'd15, "n does not follow the ratio register");
    write(4'h1, 16'd20);

    hold_at_peak();
    check(band == 4'd9 && seg == 15'h01ff && icp == 6'd40 && pump_en && !force_lo && !force_mid && !force_hi && !div_rst,
          $sformatf("held loop: band %0d icp %0d pump %b forces %b%b%b div_rst %b", band, icp, pump_en, force_lo, force_mid,
                    force_hi, div_rst));
    check(dut.fb_release && dut.fb_rst_n == 1'b0, "clk_fb domain left reset without a clk_fb edge");

    // every band override to its segments
    for (int code = 0; code < 16; code++) begin
      write(4'h4, 16'h8000 | 16'(code));
      @(posedge clk_ref);
      #1 check(band == 4'(code) && seg == 15'((1 << code) - 1), $sformatf("band %0d: seg %b", code, seg));
    end
    write(4'h4, 16'h8009);
    @(posedge clk_ref);

    // release through two clk_fb flops
    #1000 running = 1'b1;
    @(posedge clk_fb);
    #1 check(dut.fb_rst_n == 1'b0, "clk_fb domain released on the first clk_fb edge");
    @(posedge clk_fb);
    #1 check(dut.fb_rst_n == 1'b1, "clk_fb domain not released on the second clk_fb edge");
    edge_count_to_move(first_move);
    first_move += 2;
    check(first_move > 2 && first_move < 24, $sformatf("ptr first moved on clk_fb edge %0d", first_move));
    $display("ptr first moved on clk_fb edge %0d after the reset release", first_move);

    // steps follow the modulator
    total = 0;
    repeat (3200) begin
      last = ptr;
      @(posedge clk_fb);
      #1 step = (int'(last) - int'(ptr) + 20) % 20;
      check(step <= 3 || step == 19, $sformatf("ptr jumped from %0d to %0d", last, ptr));
      total += step == 19 ? -1 : step;
    end
    check(total == 6200, $sformatf("ptr moved %0d steps in 3200 cycles at m = 62/32", total));
    $display("ptr moved %0d steps in 3200 cycles at m = 62/32", total);

    // spread off holds ptr
    write(4'h0, 16'h0002);
    repeat (6) @(posedge clk_fb);
    #1 last = ptr;
    repeat (1000) begin
      @(posedge clk_fb);
      #1 check(ptr == last, $sformatf("ptr moved from %0d to %0d with spread off", last, ptr));
    end

    // profile off part-way, after a whole triangle and after a rate change, at every N: once the
    // profile is back at 0 the modulator is cleared and ptr stays
    write(4'h7, 16'h0080);
    for (int ratio = 10; ratio <= 20; ratio++) begin
      write(4'h1, 16'(ratio));
      write(4'h0, 16'h0003);
      repeat (ratio == 15 ? 7896 + 300 : 211 * ratio) @(posedge clk_fb);
      if (ratio % 3 == 1) begin
        write(4'h1, 16'(30 - ratio));
        repeat (500) @(posedge clk_fb);
      end
      write(4'h0, 16'h0002);
      while (!(dut.profile_active === 1'b0 && dut.spread_fb === 1'b0)) @(posedge clk_fb);
      repeat (2) @(posedge clk_fb);
      #1 last = ptr;
      repeat (1000) begin
        @(posedge clk_fb);
        #1 check(ptr == last && dut.y == 3'sd0, $sformatf("N = %0d: ptr moved from %0d to %0d with the profile at 0", ratio, last, ptr));
      end
    end
    write(4'h1, 16'd20);
    write(4'h7, 16'h00fe);

    // asynchronous assertion with clk_fb held high
    write(4'h0, 16'h0003);
    repeat (20) @(posedge clk_fb);
    running = 1'b0;
    #1000 check(clk_fb == 1'b1, "clk_fb is not held high");
    rst_n = 1'b0;
    #1 outputs_known("in reset, clk_fb high");
    check(ptr == 5'd0 && dut.fb_rst_n == 1'b0, $sformatf("ptr = %0d one picosecond into reset", ptr));
    #20000 outputs_known("held in reset, clk_fb high");
    rst_n = 1'b1;
    hold_at_peak();
    #1000 running = 1'b1;
    edge_count_to_move(first_move);
    check(first_move > 2 && first_move < 24, $sformatf("ptr first moved on clk_fb edge %0d", first_move));

    if (errors == 0) $display("PASS ctrl_tb");
    else $display("FAILED ctrl_tb: %0d errors", errors);
    $finish;
  end

endmodule
