`timescale 1ps / 1ps

module gain_cal #(
    parameter int Settle = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic  [3:0] band_start,
    input  logic        step_allowed,
    input  logic [15:0] cal_gain,
    input  logic [11:0] fb_count,
    output logic  [3:0] band,
    output logic        force_lo,
    output logic        force_hi,
    output logic        done,
    output logic        ok,
    output logic  [5:0] icp,
    output logic [11:0] count_lo,
    output logic [11:0] count_hi
);

  localparam logic [9:0] Length = 10'd512;
  localparam logic [12:0] Target = 13'd512;

  typedef enum logic [2:0] {
    Idle,
    Low,
    High,
    Judge,
    Divide
  } step_t;

  step_t              step;
  logic               measure;
  logic               counted;
  logic        [11:0] count;
  logic               stepped;
  logic               outside;
  logic               divide;
  logic               divided;
  // a quotient that passes has its upper bits at zero
  /* verilator lint_off UNUSEDSIGNAL */
  logic        [16:0] quotient;
  /* verilator lint_on UNUSEDSIGNAL */
  logic               fail;
  logic signed [12:0] diff;
  logic signed [12:0] margin;
  logic               too_fast;
  logic               too_slow;

  window_count #(
      .Settle(Settle)
  ) window (
      .clk     (clk),
      .rst_n   (rst_n),
      .start   (measure),
      .length  (Length),
      .fb_count(fb_count),
      .done    (counted),
      .count   (count)
  );

  icp_calc divider (
      .clk     (clk),
      .rst_n   (rst_n),
      .start   (divide),
      .cal_gain(cal_gain),
      .diff    (diff),
      .done    (divided),
      .quotient(quotient),
      .fail    (fail)
  );

  // the target may sit up to an eighth of the tap span beyond either tap, which keeps the lock point at
  // least 14 mV inside the pump's window, because a band step at the fast end can exceed the tap span
  assign diff     = $signed({1'b0, count_hi}) - $signed({1'b0, count_lo});
  assign margin   = diff >>> 3;
  assign too_fast = $signed({1'b0, count_lo}) - margin > $signed(Target);
  assign too_slow = $signed({1'b0, count_hi}) + margin < $signed(Target);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step     <= Idle;
      band     <= 4'd8;
      force_lo <= 1'b0;
      force_hi <= 1'b0;
      done     <= 1'b0;
      ok       <= 1'b0;
      icp      <= 6'd32;
      count_lo <= '0;
      count_hi <= '0;
      measure  <= 1'b0;
      stepped  <= 1'b0;
      outside  <= 1'b0;
      divide   <= 1'b0;
    end else begin
      done    <= 1'b0;
      measure <= 1'b0;
      divide  <= 1'b0;
      if (start) begin
        step     <= Low;
        band     <= band_start;
        ok       <= 1'b0;
        stepped  <= 1'b0;
        force_lo <= 1'b1;
        measure  <= 1'b1;
      end else begin
        case (step)
          Low:
          if (counted) begin
            count_lo <= count;
            force_lo <= 1'b0;
            force_hi <= 1'b1;
            measure  <= 1'b1;
            step     <= High;
          end
          High:
          if (counted) begin
            count_hi <= count;
            force_hi <= 1'b0;
            step     <= Judge;
          end
          Judge: begin
            outside <= diff > 0 && (too_fast || too_slow);
            if (diff > 0 && step_allowed && !stepped && too_fast && band != 4'd15) begin
              band     <= band + 1'b1;
              stepped  <= 1'b1;
              force_lo <= 1'b1;
              measure  <= 1'b1;
              step     <= Low;
            end else if (diff > 0 && step_allowed && !stepped && too_slow && band != 4'd0) begin
              band     <= band - 1'b1;
              stepped  <= 1'b1;
              force_lo <= 1'b1;
              measure  <= 1'b1;
              step     <= Low;
            end else begin
              divide <= 1'b1;
              step   <= Divide;
            end
          end
          Divide:
          if (divided) begin
            icp  <= fail ? icp : quotient[5:0];
            ok   <= !fail && !outside;
            done <= 1'b1;
            step <= Idle;
          end
          default: ;
        endcase
      end
    end
  end

endmodule
