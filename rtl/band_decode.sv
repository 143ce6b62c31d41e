`timescale 1ps / 1ps

module band_decode (
    input  logic  [3:0] band,
    output logic [14:0] seg
);

  // a segment can glitch while band changes. band changes in search and calibration, with vctrl forced, and
  // every count waits Settle cycles after a change, so the glitch reaches no count
  for (genvar k = 0; k < 15; k++) begin : segment
    assign seg[k] = band > 4'(k);
  end

endmodule
