// LDO start-up

`timescale 1ps/1fs

module mimlock_rn_ldo
  import mimlock_rn_params::*;
(
  input  logic step,
  input  logic en,
  output real  vddvco,
  output logic ldo_ok
);

  real enabled_at = -1.0;
  real now, tau, volts;

  initial begin
    vddvco = 0.0;
    ldo_ok = 1'b0;
  end

  // Rise exponentially so that vddvco crosses the ldo_ok threshold at ldo_ready_s
  always @(posedge step) begin
    now = $realtime * 1e-12;
    if (!en) begin
      enabled_at = -1.0;
      volts = 0.0;
    end else begin
      if (enabled_at < 0.0) enabled_at = now;
      tau = ldo_ready_s / $ln(vddvco_v / (vddvco_v - ldo_ok_v));
      volts = vddvco_v * (1.0 - $exp(-(now - enabled_at) / tau));
    end
    vddvco <= volts;
    // The level shifter holds ldo_ok low below the threshold
    ldo_ok <= volts >= ldo_ok_v;
  end

endmodule
