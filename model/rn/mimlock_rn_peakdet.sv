// Peak detector

`timescale 1ps/1fs

module mimlock_rn_peakdet
  import mimlock_rn_params::*;
(
  input  logic step,
  input  real  amplitude,
  input  real  vddvco,
  output logic amp_ok
);

  initial amp_ok = 1'b0;

  // Held low while vddvco is under the shifter's threshold
  always @(posedge step) amp_ok <= vddvco >= ldo_ok_v && amplitude > amp_ok_v;

endmodule
