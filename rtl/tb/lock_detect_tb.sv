`timescale 1ps / 1ps

module lock_detect_tb;

  localparam realtime RefPeriod = 4000.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic [11:0] fb_count;
  logic  [3:0] lock_windows = 4'd8;
  logic  [3:0] loss_windows = 4'd2;
  logic  [1:0] tolerance = 2'd1;
  logic        lock;
  logic        lost;
  logic        fb = 1'b0;
  logic        fb_rst_n = 1'b1;
  logic [11:0] fb_gray;
  real         ratio = 1.0;
  int          errors = 0;
  int          cycles;
  int          losses = 0;

  lock_detect dut (.*);

  gray_count counter (
      .clk  (fb),
      .rst_n(fb_rst_n),
      .gray (fb_gray)
  );

  gray_sync count_sync (
      .clk  (clk),
      .rst_n(rst_n),
      .gray (fb_gray),
      .count(fb_count)
  );

  always #2000 clk = ~clk;

  always begin
    if (ratio > 0.1) #(RefPeriod / ratio / 2.0) fb = ~fb;
    else #1000;
  end

  always @(posedge clk) if (lost) losses++;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      if (errors <= 20) $display("FAIL: %s", what);
    end
  endtask

  task automatic cycles_to_lock(output int count);
    count = 0;
    while (!lock && count < 2000) begin
      @(posedge clk);
      count++;
      #1;
    end
  endtask

  initial begin
    #1000 {rst_n, fb_rst_n} = 2'b00;
    #4000 {rst_n, fb_rst_n} = 2'b11;

    // fb equal to ref: lock after eight windows of 64
    repeat (10) @(posedge clk);
    @(negedge clk) enable = 1'b1;
    cycles_to_lock(cycles);
    check(lock && cycles >= 8 * 64 && cycles <= 8 * 64 + 2, $sformatf("locked after %0d cycles", cycles));
    $display("locked after %0d reference cycles", cycles);

    // one count in 64 is within the window
    ratio = 65.0 / 64.0;
    repeat (10 * 64) @(posedge clk);
    check(lock && losses == 0, "lock lost at one count in 64");

    // one bad window is not a loss
    ratio = 67.0 / 64.0;
    repeat (64) @(posedge clk);
    ratio = 1.0;
    repeat (4 * 64) @(posedge clk);
    check(lock && losses == 0, "lock lost on one bad window");

    // two bad windows are
    ratio = 61.0 / 64.0;
    repeat (3 * 64) @(posedge clk);
    check(!lock && losses == 1, $sformatf("lock %0d after two slow windows with %0d losses", lock, losses));

    // good and bad windows in turn never lock
    ratio = 1.0;
    repeat (4) begin
      repeat (5 * 64) @(posedge clk);
      ratio = 67.0 / 64.0;
      repeat (64) @(posedge clk);
      ratio = 1.0;
    end
    check(!lock, "locked through bad windows");

    // two counts in 64 never lock
    ratio = 66.0 / 64.0;
    repeat (20 * 64) @(posedge clk);
    check(!lock, "locked at two counts in 64");

    // disable drops lock at once; lost is kept for real losses only
    ratio = 1.0;
    cycles_to_lock(cycles);
    check(lock, "no lock after returning to f_ref");

    // ten edges short over one window, as after lost edges, is a loss at once
    ratio = 54.0 / 64.0;
    repeat (64) @(posedge clk);
    ratio = 1.0;
    repeat (64) @(posedge clk);
    check(!lock && losses == 2, $sformatf("lock %0d with %0d losses after ten lost edges", lock, losses));
    cycles_to_lock(cycles);
    check(lock, "no lock after the lost edges");
    @(negedge clk) enable = 1'b0;
    @(posedge clk);
    #1 check(!lock && losses == 2, "lock held with the detector off");

    if (errors == 0) $display("PASS lock_detect_tb");
    else $display("FAILED lock_detect_tb: %0d errors", errors);
    $finish;
  end

endmodule
