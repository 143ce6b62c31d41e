`timescale 1ps / 1ps

module profile_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b0;
  logic [4:0] n;
  logic [5:0] depth;
  logic [7:0] hold;
  logic [5:0] code;
  logic       active;
  int         errors = 0;

  spread_table lookup (
      .n             (n),
      .depth_override(6'd0),
      .hold_override (8'd0),
      .depth         (depth),
      .hold          (hold)
  );

  profile dut (.*);

  always #2000 clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      if (errors <= 20) $display("FAIL: %s", what);
    end
  endtask

  // one whole triangle from the first rise to the next: the peak, every hold and the period
  task automatic triangle(input int ratio);
    int want_depth;
    int want_hold;
    int period;
    int peak;
    int run;
    int last;
    real f_mod;
    want_depth = (31 * ratio + 5) / 10;
    want_hold  = (3968 + want_depth / 2) / want_depth;
    n          = 5'(ratio);
    @(negedge clk) enable = 1'b1;
    while (code != 6'd1) @(negedge clk);
    period = 0;
    peak   = 1;
    run    = 0;
    last   = 1;
    do begin
      period++;
      if (int'(code) == last) run++;
      else begin
        check(run == want_hold, $sformatf("N = %0d: code %0d held %0d cycles, not %0d", ratio, last, run, want_hold));
        check(int'(code) == last + 1 || int'(code) == last - 1, $sformatf("N = %0d: code went from %0d to %0d", ratio, last, code));
        run  = 1;
        last = int'(code);
      end
      if (int'(code) > peak) peak = int'(code);
      @(negedge clk);
    end while (!(code == 6'd1 && last == 0) && period < 20000);
    f_mod = 250.0e3 / real'(period);
    check(peak == want_depth, $sformatf("N = %0d: peak %0d, not %0d", ratio, peak, want_depth));
    check(period == 2 * want_depth * want_hold, $sformatf("N = %0d: period %0d cycles", ratio, period));
    check(f_mod >= 30.0 && f_mod <= 33.0, $sformatf("N = %0d: f_mod %.2f kHz", ratio, f_mod));
    $display("N = %0d: D %0d H %0d period %0d cycles, f_mod %.2f kHz at 250 MHz", ratio, peak, want_hold, period, f_mod);
  endtask

  // off part-way: the code falls one step a hold to 0 and stays there
  task automatic stop_at(input int ratio, input int at_code);
    int cycles;
    int from;
    n = 5'(ratio);
    while (code != 6'(at_code)) @(negedge clk);
    repeat (5) @(negedge clk);
    from   = int'(code);
    enable = 1'b0;
    cycles = 0;
    while (active && cycles < 20000) begin
      @(negedge clk);
      cycles++;
      check(int'(code) <= from, $sformatf("N = %0d: code rose to %0d after off", ratio, code));
    end
    check(!active && code == 6'd0, $sformatf("N = %0d: still active at code %0d", ratio, code));
    check(cycles <= (from + 1) * int'(hold), $sformatf("N = %0d: %0d cycles from code %0d to stop", ratio, cycles, from));
    repeat (1000) begin
      @(negedge clk);
      check(!active && code == 6'd0, "profile restarted with enable low");
    end
  endtask

  initial begin
    n = 5'd20;
    #1000 rst_n = 1'b0;
    #4000 rst_n = 1'b1;

    for (int ratio = 10; ratio <= 20; ratio++) begin
      triangle(ratio);
      stop_at(ratio, ratio % 2 ? 3 : (31 * ratio + 5) / 10 - 2);
    end

    // off in the first hold at 0
    n = 5'd15;
    @(negedge clk) enable = 1'b1;
    repeat (10) @(negedge clk);
    enable = 1'b0;
    repeat (2) @(negedge clk);
    check(!active && code == 6'd0, "still active after off at 0");

    // off and on again while falling: the triangle falls to 0 and starts again
    enable = 1'b1;
    while (code != 6'd20) @(negedge clk);
    enable = 1'b0;
    repeat (3 * 84) @(negedge clk);
    enable = 1'b1;
    while (code != 6'd0) begin
      @(negedge clk);
      check(code <= 6'd20, "rose before reaching 0");
    end
    repeat (84 + 42) @(negedge clk);
    check(active && code == 6'd1, $sformatf("no new triangle after on again, code %0d", code));

    if (errors == 0) $display("PASS profile_tb");
    else $display("FAILED profile_tb: %0d errors", errors);
    $finish;
  end

endmodule
