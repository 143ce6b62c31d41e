`timescale 1ps / 1ps

module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [11:0] fb_count,
    input  logic  [3:0] lock_windows,
    input  logic  [3:0] loss_windows,
    input  logic  [1:0] tolerance,
    output logic        lock,
    output logic        lost
);

  localparam logic [11:0] Window = 12'd64;

  // a window this far off means lost or extra edges, not a loop still settling, so lock drops at once
  localparam int Gross = 4;

  logic        running;
  logic  [5:0] timer;
  logic [11:0] first;
  logic [11:0] count;
  logic        good;
  logic        gross;
  logic  [3:0] good_run;
  logic  [3:0] bad_run;

  assign count = fb_count - first;
  assign good  = count + 12'(tolerance) >= Window && count <= Window + 12'(tolerance);
  assign gross = count + 12'(Gross) < Window || count > Window + 12'(Gross);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running  <= 1'b0;
      timer    <= '0;
      first    <= '0;
      good_run <= '0;
      bad_run  <= '0;
      lock     <= 1'b0;
      lost     <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (!enable) begin
        running  <= 1'b0;
        good_run <= '0;
        bad_run  <= '0;
        lock     <= 1'b0;
      end else if (!running) begin
        running <= 1'b1;
        timer   <= 6'd1;
        first   <= fb_count;
      end else begin
        timer <= timer + 1'b1;
        if (timer == 6'd0) begin
          first <= fb_count;
          if (!lock) begin
            bad_run <= '0;
            if (!good) good_run <= '0;
            else if (good_run + 1'b1 >= lock_windows) begin
              lock     <= 1'b1;
              good_run <= '0;
            end else good_run <= good_run + 1'b1;
          end else begin
            good_run <= '0;
            if (good) bad_run <= '0;
            else if (gross || bad_run + 1'b1 >= loss_windows) begin
              lock    <= 1'b0;
              lost    <= 1'b1;
              bad_run <= '0;
            end else bad_run <= bad_run + 1'b1;
          end
        end
      end
    end
  end

endmodule
