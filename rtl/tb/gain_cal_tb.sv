`timescale 1ps / 1ps

module gain_cal_tb;

  localparam realtime RefPeriod = 4000.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic  [3:0] band_start = 4'd8;
  logic        step_allowed = 1'b1;
  logic [15:0] cal_gain = 16'd2530;
  logic [11:0] fb_count;
  logic  [3:0] band;
  logic        force_lo;
  logic        force_hi;
  logic        done;
  logic        ok;
  logic  [5:0] icp;
  logic [11:0] count_lo;
  logic [11:0] count_hi;
  logic        fb = 1'b0;
  logic        fb_rst_n = 1'b1;
  logic [11:0] fb_gray;
  int          errors = 0;

  // fake ring: fb over f_ref at the forced level, the band's ratio times one plus or minus the tuning
  real         centre[16];
  real         tuning = 0.1;
  real         ratio;

  gain_cal dut (.*);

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

  assign ratio = centre[band] * (1.0 + (force_hi ? tuning : force_lo ? -tuning : 0.0));

  always begin
    if (ratio > 0.1) #(RefPeriod / ratio / 2.0) fb = ~fb;
    else #1000;
  end

  task automatic check(input bit ok_, input string what);
    if (!ok_) begin
      errors++;
      if (errors <= 20) $display("FAIL: %s", what);
    end
  endtask

  function automatic int expected_icp(input int lo, input int hi);
    return (int'(cal_gain) + (hi - lo) / 2) / (hi - lo);
  endfunction

  // one calibration: counts within one of the fake ring's, icp by the exact integer rule
  task automatic calibrate(input string name, input int final_band, input bit pass);
    int lo;
    int hi;
    int icp_want;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (!done) @(negedge clk);
    lo = $rtoi(512.0 * centre[final_band] * (1.0 - tuning) + 0.5);
    hi = $rtoi(512.0 * centre[final_band] * (1.0 + tuning) + 0.5);
    check(band == 4'(final_band), $sformatf("%s: band %0d, expected %0d", name, band, final_band));
    check(count_lo >= lo - 1 && count_lo <= lo + 1, $sformatf("%s: C_lo %0d, expected %0d", name, count_lo, lo));
    check(count_hi >= hi - 1 && count_hi <= hi + 1, $sformatf("%s: C_hi %0d, expected %0d", name, count_hi, hi));
    check(ok == pass, $sformatf("%s: ok %0d, expected %0d", name, ok, pass));
    if (count_hi > count_lo) begin
      icp_want = expected_icp(count_lo, count_hi);
      if (pass) check(icp == 6'(icp_want), $sformatf("%s: icp %0d from counts %0d %0d, expected %0d", name, icp, count_lo, count_hi, icp_want));
    end
    $display("%s: band %0d C_lo %0d C_hi %0d icp %0d ok %0d", name, band, count_lo, count_hi, icp, ok);
  endtask

  initial begin
    for (int b = 0; b < 16; b++) centre[b] = 1.5 / (1.0 + 0.07 * b);
    #1000 {rst_n, fb_rst_n} = 2'b00;
    #4000 {rst_n, fb_rst_n} = 2'b11;

    // band 7 is 1 % fast: no step, icp = (2530 + 52) / 103 = 25
    band_start = 4'd7;
    calibrate("centred", 7, 1'b1);

    // the target may lie an eighth of the tap span beyond either tap (12 counts here), so a band more than
    // 13.7 % fast or 11.2 % slow steps once
    // band 4 is 17 % fast and steps once to 5, which is 11 % fast and inside the margin
    band_start = 4'd4;
    calibrate("fast band steps", 5, 1'b1);

    // band 10 is 12 % slow and steps once to 9
    band_start = 4'd10;
    calibrate("slow band steps", 9, 1'b1);

    // band 3 is 24 % fast, and band 4 after one step is still too fast
    band_start = 4'd3;
    calibrate("fast band misses", 4, 1'b0);

    // band 11 is 15 % slow, and band 10 after one step is still too slow
    band_start = 4'd11;
    calibrate("slow band misses", 10, 1'b0);

    // a step is not taken with the band overridden
    tuning       = 0.1;
    step_allowed = 1'b0;
    band_start   = 4'd4;
    calibrate("no step when overridden", 4, 1'b0);
    step_allowed = 1'b1;

    // high gain: diff near 154, icp 17; another cal_gain value
    tuning     = 0.15;
    cal_gain   = 16'd3000;
    band_start = 4'd7;
    calibrate("cal_gain 3000", 7, 1'b1);

    // small gain: diff near 20 gives icp above 56
    cal_gain   = 16'd2530;
    tuning     = 0.02;
    calibrate("low gain", 7, 1'b0);

    // no gain at all, with the band held so that a count of one either way can't step it
    tuning       = 0.0;
    step_allowed = 1'b0;
    calibrate("no gain", 7, 1'b0);
    step_allowed = 1'b1;

    // diff below zero
    tuning = -0.1;
    calibrate("reversed", 7, 1'b0);

    if (errors == 0) $display("PASS gain_cal_tb");
    else $display("FAILED gain_cal_tb: %0d errors", errors);
    $finish;
  end

endmodule
