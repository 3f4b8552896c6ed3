// Loop filter with preset

`timescale 1ps/1fs

module mimlock_rn_lpf
  import mimlock_rn_params::*;
(
  input  logic step,
  input  logic preset,
  input  real  charge_fll,
  input  real  charge_ss,
  output real  vctrl
);

  real v_c1 = 0.0, v_c2 = 0.0, last_charge = 0.0, delivered, through_r;

  initial vctrl = 0.0;

  // Charge onto C2, exchange through R with C1, preset switch towards its level
  always @(posedge step) begin
    delivered = charge_fll + charge_ss - last_charge;
    last_charge = charge_fll + charge_ss;
    v_c2 += delivered / c2_f;
    through_r = (v_c2 - v_c1) / r_ohm;
    v_c1 += through_r * step_s / c1_f;
    v_c2 -= through_r * step_s / c2_f;
    if (preset) v_c2 += (vctrl_preset_v - v_c2) * (1.0 - $exp(-step_s / (preset_ohm * c2_f)));

    // The pumps run out of headroom near the rails
    if (v_c2 < 0.05) v_c2 = 0.05;
    if (v_c2 > 1.15) v_c2 = 1.15;
    vctrl <= v_c2;
  end

endmodule
