`timescale 1ps / 1ps

module spreadclock_ctrl (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic  [3:0] reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic  [4:0] ptr,
    output logic  [4:0] n,
    output logic  [3:0] band,
    output logic [14:0] seg,
    output logic  [5:0] icp,
    output logic        bias_en,
    output logic        bias_fast,
    output logic        pump_en,
    output logic        force_lo,
    output logic        force_mid,
    output logic        force_hi,
    output logic        div_rst,
    output logic        lock,
    output logic        cal_fail
);

  localparam int Settle = 32;

  // register fields
  logic        n_written;
  logic        spread_en;
  logic        relock_en;
  logic  [5:0] depth_override;
  logic  [7:0] hold_override;
  logic  [5:0] icp_override;
  logic        icp_override_en;
  logic  [3:0] band_override;
  logic        band_override_en;
  logic [15:0] cal_gain;
  logic  [3:0] lock_windows;
  logic  [3:0] loss_windows;
  logic  [1:0] lock_tolerance;
  logic  [5:0] fixed_code;
  logic        fixed_en;
  logic        loop_hold;

  // clk_ref domain
  logic  [3:0] state;
  logic        lost;
  logic [11:0] fb_count;
  logic        search_start;
  logic        search_done;
  logic  [3:0] search_band;
  logic        cal_start;
  logic  [3:0] cal_band_start;
  logic        cal_step_allowed;
  logic        cal_done;
  logic        cal_ok;
  logic  [3:0] cal_band;
  logic  [5:0] cal_icp;
  logic        cal_force_lo;
  logic        cal_force_hi;
  logic [11:0] count_lo;
  logic [11:0] count_hi;
  logic        lock_enable;
  logic        fb_release;
  logic        spread_on;
  logic  [5:0] depth;
  logic  [7:0] hold;

  // clk_fb domain
  logic              fb_rst_n;
  logic              release_n;
  logic       [11:0] fb_gray;
  logic              spread_fb;
  logic        [5:0] depth_fb;
  logic        [7:0] hold_fb;
  logic        [5:0] fixed_code_fb;
  logic              fixed_en_fb;
  logic        [5:0] profile_code;
  logic              profile_active;
  logic        [5:0] code;
  logic              modulating;
  logic signed [2:0] y;

  regs registers (
      .clk             (clk_ref),
      .rst_n           (rst_n),
      .we              (reg_we),
      .addr            (reg_addr),
      .wdata           (reg_wdata),
      .rdata           (reg_rdata),
      .n               (n),
      .n_written       (n_written),
      .spread_en       (spread_en),
      .relock_en       (relock_en),
      .depth_override  (depth_override),
      .hold_override   (hold_override),
      .icp_override    (icp_override),
      .icp_override_en (icp_override_en),
      .band_override   (band_override),
      .band_override_en(band_override_en),
      .cal_gain        (cal_gain),
      .lock_windows    (lock_windows),
      .loss_windows    (loss_windows),
      .lock_tolerance  (lock_tolerance),
      .fixed_code      (fixed_code),
      .fixed_en        (fixed_en),
      .loop_hold       (loop_hold),
      .lock            (lock),
      .lost            (lost),
      .cal_fail        (cal_fail),
      .state           (state),
      .band            (band),
      .icp             (icp),
      .count_lo        (count_lo),
      .count_hi        (count_hi)
  );

  sequencer #(
      .Settle(Settle)
  ) control (
      .clk             (clk_ref),
      .rst_n           (rst_n),
      .restart         (n_written),
      .relock_en       (relock_en),
      .spread_en       (spread_en),
      .loop_hold       (loop_hold),
      .band_override   (band_override),
      .band_override_en(band_override_en),
      .icp_override    (icp_override),
      .icp_override_en (icp_override_en),
      .search_start    (search_start),
      .search_done     (search_done),
      .search_band     (search_band),
      .cal_start       (cal_start),
      .cal_band_start  (cal_band_start),
      .cal_step_allowed(cal_step_allowed),
      .cal_done        (cal_done),
      .cal_ok          (cal_ok),
      .cal_band        (cal_band),
      .cal_icp         (cal_icp),
      .cal_force_lo    (cal_force_lo),
      .cal_force_hi    (cal_force_hi),
      .lock_enable     (lock_enable),
      .lock            (lock),
      .lost            (lost),
      .band            (band),
      .icp             (icp),
      .bias_en         (bias_en),
      .bias_fast       (bias_fast),
      .pump_en         (pump_en),
      .force_lo        (force_lo),
      .force_mid       (force_mid),
      .force_hi        (force_hi),
      .div_rst         (div_rst),
      .fb_release      (fb_release),
      .spread_on       (spread_on),
      .cal_fail        (cal_fail),
      .state           (state)
  );

  band_search #(
      .Settle(Settle)
  ) search (
      .clk     (clk_ref),
      .rst_n   (rst_n),
      .start   (search_start),
      .fb_count(fb_count),
      .band    (search_band),
      .done    (search_done)
  );

  gain_cal #(
      .Settle(Settle)
  ) calibration (
      .clk         (clk_ref),
      .rst_n       (rst_n),
      .start       (cal_start),
      .band_start  (cal_band_start),
      .step_allowed(cal_step_allowed),
      .cal_gain    (cal_gain),
      .fb_count    (fb_count),
      .band        (cal_band),
      .force_lo    (cal_force_lo),
      .force_hi    (cal_force_hi),
      .done        (cal_done),
      .ok          (cal_ok),
      .icp         (cal_icp),
      .count_lo    (count_lo),
      .count_hi    (count_hi)
  );

  band_decode bank (
      .band(band),
      .seg (seg)
  );

  lock_detect detector (
      .clk         (clk_ref),
      .rst_n       (rst_n),
      .enable      (lock_enable),
      .fb_count    (fb_count),
      .lock_windows(lock_windows),
      .loss_windows(loss_windows),
      .tolerance   (lock_tolerance),
      .lock        (lock),
      .lost        (lost)
  );

  spread_table table_lookup (
      .n             (n),
      .depth_override(depth_override),
      .hold_override (hold_override),
      .depth         (depth),
      .hold          (hold)
  );

  // crossing: clk_fb released by the sequencer through a reset synchroniser
  assign release_n = rst_n & fb_release;

  reset_sync fb_reset (
      .clk       (clk_fb),
      .rst_n     (release_n),
      .sync_rst_n(fb_rst_n)
  );

  // crossing: fb counted in its own domain, read from clk_ref as a Gray count
  gray_count fb_counter (
      .clk  (clk_fb),
      .rst_n(fb_rst_n),
      .gray (fb_gray)
  );

  gray_sync fb_count_sync (
      .clk  (clk_ref),
      .rst_n(rst_n),
      .gray (fb_gray),
      .count(fb_count)
  );

  // crossing: spread on as a level, the profile and test settings as quasi-static words
  bit_sync spread_sync (
      .clk  (clk_fb),
      .rst_n(fb_rst_n),
      .in   (spread_on),
      .out  (spread_fb)
  );

  bus_sync #(
      .Width(21)
  ) settings_sync (
      .clk  (clk_fb),
      .rst_n(fb_rst_n),
      .in   ({fixed_en, fixed_code, hold, depth}),
      .out  ({fixed_en_fb, fixed_code_fb, hold_fb, depth_fb})
  );

  // clk_fb domain
  profile triangle (
      .clk   (clk_fb),
      .rst_n (fb_rst_n),
      .enable(spread_fb && !fixed_en_fb),
      .depth (depth_fb),
      .hold  (hold_fb),
      .code  (profile_code),
      .active(profile_active)
  );

  assign code       = spread_fb && fixed_en_fb ? fixed_code_fb : profile_code;
  assign modulating = (spread_fb && fixed_en_fb) || profile_active;

  mash11 modulator (
      .clk      (clk_fb),
      .rst_n    (fb_rst_n),
      .spread_en(modulating),
      .int_part ({1'b0, code[5]}),
      .frac     (code[4:0]),
      .y        (y)
  );

  phase_ctl pointer (
      .clk  (clk_fb),
      .rst_n(fb_rst_n),
      .y    (y),
      .ptr  (ptr)
  );

endmodule
