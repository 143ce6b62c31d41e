`timescale 1ps / 1ps

module sequencer_tb;

  localparam realtime RefPeriod = 4000.0;

  logic        clk_ref = 1'b0;
  logic        clk_fb = 1'b0;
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
  int          errors = 0;

  // fake loop: the ring at the forced level, or at f_ref once the pump is on unless disturbed
  real         centre[16];
  real         tuning = 0.1;
  real         ratio;
  logic        disturb = 1'b0;
  int          starts = 0;
  int          quiet = 0;
  logic  [3:0] state;
  logic  [3:0] last_state = 4'd0;
  string       seen = "";

  spreadclock_ctrl dut (.*);

  always #2000 clk_ref = ~clk_ref;

  function automatic real speed();
    if (!bias_en || div_rst) return 0.0;
    if (force_lo) return centre[band] * (1.0 - tuning);
    if (force_hi) return centre[band] * (1.0 + tuning);
    if (force_mid || !pump_en) return centre[band];
    return disturb ? 1.05 : 1.0;
  endfunction

  always begin
    ratio = speed();
    if (ratio > 0.1) #(RefPeriod / ratio / 2.0) clk_fb = ~clk_fb;
    else #1000;
  end

  assign state = dut.state;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      if (errors <= 20) $display("FAIL: %s", what);
    end
  endtask

  // order and output rules, every reference cycle
  always @(posedge clk_ref) begin
    #1;
    if (rst_n) begin
      check(int'(force_lo) + int'(force_mid) + int'(force_hi) <= 1, "two forces at once");
      check(!(pump_en && (force_lo || force_mid || force_hi)), "pump on with a force");
      check(!(div_rst && dut.fb_rst_n), "clk_fb domain released while the divider is reset");
      check(!(bias_en && !pump_en && !force_lo && !force_mid && !force_hi), "vctrl left floating");
      if (state != last_state) begin
        seen = {seen, $sformatf("%0d", state)};
        if (state == 4'd0) starts++;
      end
      last_state = state;

      // a count starts 32 cycles or more after the last band or force change
      if ((dut.search.window.phase == 2'd1 && dut.search.window.timer == 10'd32) ||
          (dut.calibration.window.phase == 2'd1 && dut.calibration.window.timer == 10'd32))
        check(quiet >= 31, $sformatf("count started %0d cycles after a change", quiet));
    end
  end

  logic [8:0] levels;
  logic [8:0] last_levels = '0;
  assign levels = {band, force_lo, force_mid, force_hi, pump_en, div_rst};
  always @(posedge clk_ref) begin
    quiet <= levels != last_levels ? 0 : quiet + 1;
    last_levels <= levels;
  end

  task automatic write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge clk_ref);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [3:0] addr, output logic [15:0] data);
    @(negedge clk_ref);
    reg_addr = addr;
    #1 data = reg_rdata;
  endtask

  task automatic wait_state(input logic [3:0] wanted, input int limit, input string what);
    int cycles = 0;
    while (state != wanted && cycles < limit) begin
      @(posedge clk_ref);
      cycles++;
    end
    check(state == wanted, $sformatf("%s: state %0d after %0d cycles", what, state, cycles));
  endtask

  // states entered since the last call, one digit each
  task automatic expect_order(input string what, input string order);
    check(seen == order, $sformatf("%s: states %s, expected %s", what, seen, order));
    seen = "";
  endtask

  logic [15:0] word;
  int          cycles;

  initial begin
    for (int b = 0; b < 16; b++) centre[b] = 1.5 / (1.0 + 0.07 * b);
    #1000 rst_n = 1'b0;
    #1000 check(div_rst && bias_fast && !bias_en && !pump_en && !force_mid, "reset values");
    #4000 rst_n = 1'b1;
    @(posedge clk_ref);
    #1 check(bias_en && bias_fast && force_mid && div_rst && !pump_en,
             "bias on with its filter bypassed and vctrl at vref_mid after reset");

    // cold start
    wait_state(4'd5, 20000, "cold start");
    expect_order("cold start", "12345");
    check(!bias_fast, "the bias filter's bypass still on after the start wait");
    check(lock && band == 4'd7 && icp == 6'd25, $sformatf("locked %b at band %0d icp %0d", lock, band, icp));
    read(4'h8, word);
    check(word[0] && !word[1] && !word[2] && word[7:4] == 4'd5 && word[11:8] == 4'd7, $sformatf("status %h", word));
    read(4'ha, word);
    check(word > 16'd460 && word < 16'd475, $sformatf("C_lo %0d", word));
    read(4'hb, word);
    check(word > 16'd563 && word < 16'd578, $sformatf("C_hi %0d", word));
    $display("cold start locked at %0t ps, band %0d icp %0d", $time, band, icp);

    // spread on only once locked
    write(4'h0, 16'h0003);
    repeat (10) @(posedge clk_ref);
    check(dut.spread_on, "spread not on in lock");
    repeat (300) @(posedge clk_ref);
    check(ptr != 5'd0 || dut.profile_code != 6'd0, "no modulation with spread on");

    // rate change re-runs the sequence with spread off
    write(4'h1, 16'd15);
    repeat (3) @(posedge clk_ref);
    check(state == 4'd0 && div_rst && !dut.spread_on, "rate change did not restart");
    wait_state(4'd5, 20000, "after rate change");
    expect_order("rate change", "012345");

    // loss of lock with relock_en re-runs the sequence
    starts = 0;
    disturb = 1'b1;
    wait_state(4'd0, 2000, "loss with relock_en");
    disturb = 1'b0;
    wait_state(4'd5, 20000, "relock");
    expect_order("relock", "012345");
    read(4'h8, word);
    check(word[0] && word[1], $sformatf("lost_lock not sticky, status %h", word));
    write(4'h8, 16'd0);
    read(4'h8, word);
    check(!word[1], "lost_lock not cleared by a write");

    // without relock_en the loss is reported only
    write(4'h0, 16'h0001);
    disturb = 1'b1;
    repeat (4 * 64) @(posedge clk_ref);
    read(4'h8, word);
    check(!lock && word[1] && state == 4'd5, $sformatf("loss without relock_en: lock %b status %h", lock, word));
    disturb = 1'b0;
    repeat (10 * 64) @(posedge clk_ref);
    check(lock, "no lock again without relock_en");
    expect_order("loss without relock_en", "");

    // calibration can't succeed: three attempts, then vref_mid with the pump off
    write(4'h0, 16'h0002);
    tuning = 0.0;
    starts = 0;
    write(4'h1, 16'd20);
    wait_state(4'd6, 40000, "calibration failure");
    check(starts == 3, $sformatf("%0d attempts before cal_fail", starts));
    check(cal_fail && force_mid && !pump_en && !force_lo && !force_hi, "failed state outputs");
    repeat (3000) @(posedge clk_ref);
    check(state == 4'd6, "left the failed state");
    seen = "";

    // closed-loop test mode from the failed state, with the overrides
    write(4'h4, 16'h800c);
    write(4'h3, 16'h8030);
    write(4'h7, 16'h0080);
    repeat (3) @(posedge clk_ref);
    check(state == 4'd7 && pump_en && !force_lo && !force_mid && !force_hi && !div_rst && band == 4'd12 && icp == 6'd48,
          "closed-loop test mode outputs");

    // leaving it starts again; a working ring then locks at the override band without search
    tuning = 0.1;
    write(4'h3, 16'h0030);
    write(4'h4, 16'h8007);
    write(4'h7, 16'h0000);
    wait_state(4'd5, 20000, "band override");
    expect_order("band override", "701345");
    check(!cal_fail, "cal_fail kept after a good calibration");

    if (errors == 0) $display("PASS sequencer_tb");
    else $display("FAILED sequencer_tb: %0d errors", errors);
    $finish;
  end

endmodule
