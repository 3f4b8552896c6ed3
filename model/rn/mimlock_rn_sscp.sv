// Transconductance pump

`timescale 1ps/1fs

module mimlock_rn_sscp
  import mimlock_rn_params::*;
(
  input  logic step,
  input  logic en,
  input  logic smp,
  input  real  held,
  output real  charge
);

  // tanh(x)/x = 0.9 at x = 0.5666, so the curve stays within 10 % of linear up to sscp_linear_v
  localparam real LINEAR_X = 0.5666;

  real total = 0.0, limit, current;

  initial charge = 0.0;

  // Pull vctrl down for a positive held difference while the reference is high
  always @(posedge step) begin
    limit = gm_s * sscp_linear_v / LINEAR_X;
    current = (en && smp) ? -limit * $tanh(gm_s * held / limit) : sscp_leak_a;
    total += current * step_s;
    charge <= total;
  end

endmodule
