// VCO frequency, phase and amplitude

`timescale 1ps/1fs

module mimlock_rn_vco
  import mimlock_rn_params::*;
(
  input  logic       step,
  input  logic [3:0] band,
  input  logic [2:0] tail,
  input  real        vctrl,
  input  real        vddvco,
  output real        phase,
  output real        phase_time,
  output real        freq,
  output real        amplitude,
  output logic       running
);

  real powered_at = -1.0, alive_at = -1.0;
  real now, fine, hertz, target, level;
  logic on;

  initial begin
    phase = 0.0;
    phase_time = 0.0;
    freq = 0.0;
    amplitude = 0.0;
    running = 1'b0;
  end

  always @(posedge step) begin
    now = $realtime * 1e-12;

    // Start once vddvco is up, after the start-up delay, unless silent; a dead tail code stops it
    // and a live one restarts it after the same delay
    if (vddvco < ldo_ok_v) powered_at = -1.0;
    else if (powered_at < 0.0) powered_at = now;
    if (vco_silent != 0 || powered_at < 0.0 || tail_amplitude(tail) <= 0.0) alive_at = -1.0;
    else if (alive_at < 0.0) alive_at = now;
    on = alive_at >= 0.0 && now - alive_at >= vco_start_s;

    // Frequency from band, tail, vctrl and supply
    fine = vctrl < vctrl_low_v ? vctrl_low_v : (vctrl > vctrl_high_v ? vctrl_high_v : vctrl);
    hertz = band_hz[band] + tail_shift(tail) + kvco_hz_per_v * (fine - vctrl_preset_v)
            + pushing_hz_per_v * (vddvco - vddvco_v);
    assert (!on || (hertz > 3e9 && hertz < 9e9)) else $error("vco: frequency %g Hz out of range", hertz);
    assert (vctrl > -0.2 && vctrl < 1.4) else $error("vco: vctrl %g V out of range", vctrl);

    // Amplitude settles to its tail code's value
    target = on ? tail_amplitude(tail) : 0.0;
    level = amplitude + (target - amplitude) * (1.0 - $exp(-step_s / amp_tau_s));

    phase <= phase + freq * (now - phase_time);
    phase_time <= now;
    freq <= on ? hertz : 0.0;
    amplitude <= level;
    running <= on;
  end

endmodule
