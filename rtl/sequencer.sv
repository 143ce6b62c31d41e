`timescale 1ps / 1ps

module sequencer #(
    parameter int StartWait   = 128,
    parameter int Settle      = 32,
    parameter int LockTimeout = 4096,
    parameter int Attempts    = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       relock_en,
    input  logic       spread_en,
    input  logic       loop_hold,
    input  logic [3:0] band_override,
    input  logic       band_override_en,
    input  logic [5:0] icp_override,
    input  logic       icp_override_en,

    output logic       search_start,
    input  logic       search_done,
    input  logic [3:0] search_band,

    output logic       cal_start,
    output logic [3:0] cal_band_start,
    output logic       cal_step_allowed,
    input  logic       cal_done,
    input  logic       cal_ok,
    input  logic [3:0] cal_band,
    input  logic [5:0] cal_icp,
    input  logic       cal_force_lo,
    input  logic       cal_force_hi,

    output logic       lock_enable,
    input  logic       lock,
    input  logic       lost,

    output logic [3:0] band,
    output logic [5:0] icp,
    output logic       bias_en,
    output logic       bias_fast,
    output logic       pump_en,
    output logic       force_lo,
    output logic       force_mid,
    output logic       force_hi,
    output logic       div_rst,
    output logic       fb_release,
    output logic       spread_on,
    output logic       cal_fail,
    output logic [3:0] state
);

  typedef enum logic [3:0] {
    Start     = 4'd0,
    Release   = 4'd1,
    Search    = 4'd2,
    Calibrate = 4'd3,
    Close     = 4'd4,
    Locked    = 4'd5,
    Failed    = 4'd6,
    Hold      = 4'd7
  } state_t;

  state_t        current;
  logic   [12:0] timer;
  logic    [1:0] failures;
  logic    [3:0] band_now;
  logic          closed;
  logic          failed_attempt;

  assign state            = current;
  assign cal_band_start   = band_override_en ? band_override : band_now;
  assign cal_step_allowed = !band_override_en;
  assign closed           = current == Close || current == Locked || current == Hold;
  assign failed_attempt   = (current == Calibrate && cal_done && !cal_ok) ||
                            (current == Close && timer == 13'(LockTimeout));

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current      <= Start;
      timer        <= '0;
      failures     <= '0;
      band_now     <= 4'd8;
      cal_fail     <= 1'b0;
      search_start <= 1'b0;
      cal_start    <= 1'b0;
    end else begin
      search_start <= 1'b0;
      cal_start    <= 1'b0;
      timer        <= timer + 1'b1;
      if (current == Search) band_now <= search_band;
      if (current == Calibrate && !cal_start) band_now <= cal_band;

      if (loop_hold) begin
        current <= Hold;
        timer   <= '0;
      end else if (current == Hold || restart) begin
        current  <= Start;
        timer    <= '0;
        failures <= '0;
        cal_fail <= 1'b0;
      end else if (failed_attempt) begin
        timer <= '0;
        if (failures == 2'(Attempts - 1)) begin
          current  <= Failed;
          cal_fail <= 1'b1;
        end else begin
          current  <= Start;
          failures <= failures + 1'b1;
        end
      end else begin
        case (current)
          Start:
          if (timer == 13'(StartWait)) begin
            current <= Release;
            timer   <= '0;
          end
          Release:
          if (timer == 13'(Settle)) begin
            timer <= '0;
            if (!band_override_en) begin
              current      <= Search;
              search_start <= 1'b1;
            end else if (!icp_override_en) begin
              current   <= Calibrate;
              cal_start <= 1'b1;
            end else current <= Close;
          end
          Search:
          if (search_done) begin
            timer <= '0;
            if (!icp_override_en) begin
              current   <= Calibrate;
              cal_start <= 1'b1;
            end else current <= Close;
          end
          Calibrate:
          if (cal_done) begin
            current <= Close;
            timer   <= '0;
          end
          Close: begin
            if (lock) begin
              current  <= Locked;
              failures <= '0;
            end
          end
          Locked:
          if (lost && relock_en) begin
            current <= Start;
            timer   <= '0;
          end
          default: ;
        endcase
      end
    end
  end

  // outputs, registered so that no analog control sees a decode glitch. gain_cal loads its band on the
  // clock that sees cal_start, so that cycle takes the start band, not gain_cal's old one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band        <= 4'd8;
      icp         <= 6'd32;
      bias_en     <= 1'b0;
      bias_fast   <= 1'b1;
      pump_en     <= 1'b0;
      force_lo    <= 1'b0;
      force_mid   <= 1'b0;
      force_hi    <= 1'b0;
      div_rst     <= 1'b1;
      fb_release  <= 1'b0;
      spread_on   <= 1'b0;
      lock_enable <= 1'b0;
    end else begin
      band        <= current == Hold || band_override_en ? band_override :
                     current == Search ? search_band :
                     current == Calibrate ? (cal_start ? cal_band_start : cal_band) : band_now;
      icp         <= current == Hold || icp_override_en ? icp_override : cal_icp;
      bias_en     <= 1'b1;
      pump_en     <= closed;
      force_lo    <= current == Calibrate && cal_force_lo;
      force_hi    <= current == Calibrate && cal_force_hi && !cal_force_lo;
      force_mid   <= !closed && !(current == Calibrate && (cal_force_lo || cal_force_hi));
      div_rst     <= current == Start;
      fb_release  <= current != Start;
      // the bias's fixed-share filter is bypassed through the start wait, so it has settled when the wait ends
      bias_fast   <= current == Start;
      spread_on   <= (current == Locked || current == Hold) && spread_en;
      lock_enable <= closed;
    end
  end

endmodule
