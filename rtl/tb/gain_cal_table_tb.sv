`timescale 1ps / 1ps

module gain_cal_table_tb;

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               start = 1'b0;
  logic        [15:0] cal_gain = 16'd2530;
  logic signed [12:0] diff = '0;
  logic               done;
  logic        [16:0] quotient;
  logic               fail;
  int                 errors = 0;
  int                 expected;
  bit                 expected_fail;

  icp_calc dut (.*);

  always #2000 clk = ~clk;

  initial begin
    #1000 rst_n = 1'b0;
    #4000 rst_n = 1'b1;
    for (int d = 0; d <= 1023; d++) begin
      @(negedge clk);
      diff  = 13'(d);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      while (!done) @(negedge clk);
      expected      = d > 0 ? (int'(cal_gain) + d / 2) / d : 0;
      expected_fail = d <= 0 || expected < 14 || expected > 56;
      $display("%0d %0d %0d", d, quotient, fail);
      if (quotient != 17'(expected) || fail != expected_fail) begin
        errors++;
        if (errors <= 20) $display("FAIL: diff %0d gives icp %0d fail %0d, expected %0d %0d", d, quotient, fail, expected, expected_fail);
      end
    end
    if (errors == 0) $display("PASS gain_cal_table_tb");
    else $display("FAILED gain_cal_table_tb: %0d errors", errors);
    $finish;
  end

endmodule
