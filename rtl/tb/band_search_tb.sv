`timescale 1ps / 1ps

module band_search_tb;

  localparam realtime RefPeriod = 4000.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [11:0] fb_count;
  logic  [3:0] band;
  logic        done;
  logic        fb = 1'b0;
  logic        fb_rst_n = 1'b1;
  logic [11:0] fb_gray;
  real         ratio[16];
  int          errors = 0;
  int          first_count;

  band_search dut (.*);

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

  // fake ring: fb over f_ref at each band, vctrl at vref_mid
  always begin
    if (!$isunknown(band) && ratio[band] > 0.1) #(RefPeriod / ratio[band] / 2.0) fb = ~fb;
    else #1000;
  end

  // the first count is kept to show that fb above f_ref counts right
  always @(posedge clk) if (dut.counted && dut.bit_index == 2'd3 && !dut.fine) first_count = int'(dut.count);

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      if (errors <= 20) $display("FAIL: %s", what);
    end
  endtask

  function automatic int nearest();
    int best = 0;
    for (int b = 1; b < 16; b++) if ($abs(ratio[b] - 1.0) < $abs(ratio[best] - 1.0)) best = b;
    return best;
  endfunction

  task automatic search(input string name, input int expected);
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (!done) @(negedge clk);
    check(band == 4'(expected), $sformatf("%s: band %0d, expected %0d", name, band, expected));
    $display("%s: band %0d, first count %0d", name, band, first_count);
  endtask

  // band b at ratio at band c times step per band
  task automatic curve(input int centre, input real at_centre, input real step);
    for (int b = 0; b < 16; b++) ratio[b] = at_centre * step ** (real'(centre - b));
  endtask

  initial begin
    #1000 {rst_n, fb_rst_n} = 2'b00;
    #4000 {rst_n, fb_rst_n} = 2'b11;

    // band 0 at 1.5 f_ref, 7 % a band
    for (int b = 0; b < 16; b++) ratio[b] = 1.5 / (1.0 + 0.07 * b);
    search("fb 1.5 f_ref at band 0", nearest());
    check(nearest() == 7, "the curve's nearest band is not 7");

    // fb near 1.5 f_ref at every band, exactly at the first trial (band 8): that count must read 96,
    // and the search must go to the slowest band
    curve(8, 1.5, 1.005);
    search("fb 1.5 f_ref everywhere", 15);
    check(first_count >= 95 && first_count <= 97, $sformatf("64 cycles of fb at 1.5 f_ref counted %0d", first_count));
    curve(8, 0.5, 1.005);
    search("fb 0.5 f_ref everywhere", 0);

    // target between two bands, nearer one by three counts in 256, in both orders
    curve(5, 267.0 / 256.0, 1.04);
    ratio[6] = 248.0 / 256.0;
    for (int b = 7; b < 16; b++) ratio[b] = ratio[6] * 0.96 ** real'(b - 6);
    search("target nearer the slower band", 6);
    curve(5, 264.0 / 256.0, 1.04);
    ratio[6] = 245.0 / 256.0;
    for (int b = 7; b < 16; b++) ratio[b] = ratio[6] * 0.96 ** real'(b - 6);
    search("target nearer the faster band", 5);

    // the coarse search alone can be one band out; the final compare mends it
    for (int b = 1; b < 16; b++) begin
      curve(b, 1.0 + 0.01 * ((b % 3) - 1), 1.06);
      search($sformatf("target at band %0d", b), nearest());
    end

    if (errors == 0) $display("PASS band_search_tb");
    else $display("FAILED band_search_tb: %0d errors", errors);
    $finish;
  end

endmodule
