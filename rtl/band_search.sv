`timescale 1ps / 1ps

module band_search #(
    parameter int Settle = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] fb_count,
    output logic  [3:0] band,
    output logic        done
);

  localparam logic [9:0] Coarse = 10'd64;
  localparam logic [9:0] Fine = 10'd256;

  logic        busy;
  logic        measure;
  logic  [9:0] length;
  logic        counted;
  logic [11:0] count;
  logic        fine;
  logic  [1:0] bit_index;
  logic  [3:0] coarse_band;
  logic  [3:0] best_band;
  logic [11:0] best_error;
  logic [11:0] error;
  logic  [3:0] kept;
  logic  [3:0] next_trial;
  logic        better;

  window_count #(
      .Settle(Settle)
  ) window (
      .clk     (clk),
      .rst_n   (rst_n),
      .start   (measure),
      .length  (length),
      .fb_count(fb_count),
      .done    (counted),
      .count   (count)
  );

  assign length = fine ? Fine : Coarse;
  assign error  = count >= 12'(Fine) ? count - 12'(Fine) : 12'(Fine) - count;
  assign better = error < best_error;

  always_comb begin
    kept = band;
    if (count < 12'(Coarse)) kept[bit_index] = 1'b0;
    next_trial = kept;
    if (bit_index != 2'd0) next_trial[bit_index-1'b1] = 1'b1;
  end

  // band 0 is the fastest, so a count at or above target keeps the trial bit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band        <= 4'd8;
      busy        <= 1'b0;
      done        <= 1'b0;
      measure     <= 1'b0;
      fine        <= 1'b0;
      bit_index   <= 2'd3;
      coarse_band <= 4'd8;
      best_band   <= 4'd8;
      best_error  <= '1;
    end else begin
      done    <= 1'b0;
      measure <= 1'b0;
      if (start) begin
        band       <= 4'b1000;
        busy       <= 1'b1;
        fine       <= 1'b0;
        bit_index  <= 2'd3;
        best_error <= '1;
        measure    <= 1'b1;
      end else if (busy && counted) begin
        if (!fine) begin
          if (bit_index != 2'd0) begin
            bit_index <= bit_index - 1'b1;
            band      <= next_trial;
          end else begin
            coarse_band <= kept;
            fine        <= 1'b1;
            band        <= kept == 4'd0 ? kept : kept - 1'b1;
          end
          measure <= 1'b1;
        end else begin
          if (better) begin
            best_band  <= band;
            best_error <= error;
          end
          if (band == 4'd15 || band == coarse_band + 1'b1) begin
            busy <= 1'b0;
            done <= 1'b1;
            band <= better ? band : best_band;
          end else begin
            band    <= band + 1'b1;
            measure <= 1'b1;
          end
        end
      end
    end
  end

endmodule
