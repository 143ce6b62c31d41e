`timescale 1ps / 1ps

module window_count #(
    parameter int Settle = 32,
    parameter int Width  = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic       [9:0] length,
    input  logic [Width-1:0] fb_count,
    output logic             done,
    output logic [Width-1:0] count
);

  typedef enum logic [1:0] {
    Idle,
    Wait,
    Count
  } phase_t;

  phase_t           phase;
  logic       [9:0] timer;
  logic [Width-1:0] first;

  // the wait runs one cycle longer than Settle because the caller's outputs are registered once more
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= Idle;
      timer <= '0;
      first <= '0;
      done  <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        phase <= Wait;
        timer <= '0;
      end else begin
        case (phase)
          Wait: begin
            if (timer == 10'(Settle)) begin
              phase <= Count;
              timer <= 10'd1;
              first <= fb_count;
            end else timer <= timer + 1'b1;
          end
          Count: begin
            if (timer == length) begin
              phase <= Idle;
              done  <= 1'b1;
              count <= fb_count - first;
            end else timer <= timer + 1'b1;
          end
          default: ;
        endcase
      end
    end
  end

endmodule
