// Real-number model parameter set

`timescale 1ps/1fs

package mimlock_rn_params;

  // Time step and reference
  real step_s = 20e-12;
  real ref_hz = 200e6;
  real ref_duty = 0.5;

  // LDO
  real ldo_ready_s = 2e-6;
  real vddvco_v = 1.0;
  real ldo_ok_v = 0.9;

  // VCO, band table at preset vctrl and the search tail code (7)
  real band_hz[16];
  real kvco_hz_per_v = 420e6;
  real tail_hz = 20e6;
  // Measured shift by tail code against code 7, used in place of tail_hz once any entry is given
  real tail_offset_hz[8] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  int tail_table = 0;
  real pushing_hz_per_v = 0.0;
  real vctrl_preset_v = 0.5;
  real vctrl_low_v = 0.2;
  real vctrl_high_v = 0.8;
  real vco_start_s = 20e-9;
  int vco_silent = 0;

  // Amplitude and peak detector, differential peak to peak
  real amp_code0_v = 0.6;
  real amp_per_code_v = 0.08;
  real amp_tau_s = 20e-9;
  real amp_ok_v = 0.8;
  // Measured amplitude by tail code; a negative entry takes the straight line above, zero is a dead code
  real amp_tail_v[8] = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0};

  // Dividers and reference buffer delays
  real div_delay_s = 120e-12;
  real div4_delay_s = 60e-12;
  // First divide-by-2's output frequency with en_div high and a still tank
  real div_free_hz = 0.0;
  real wd_skew_s = 0.0;
  real refbuf_delay_s = 80e-12;

  // PFD
  real pfd_reset_s = 210e-12;
  real near_window_s = 0.3e-9;

  // Pumps
  real fllcp_a = 270e-6;
  real fllcp_mismatch = 0.0;
  // Enable latch opening after a rise of a stopped reference, typed from the fllcp_stop bench's latch_open_ns at tt
  real fllcp_open_s = 7.8e-9;
  real kpd_v_per_rad = 0.7;
  real gm_s = 9.5e-6;
  real sscp_linear_v = 0.3;
  real sscp_leak_a = 5e-9;

  // Filter
  real r_ohm = 5e3;
  real c1_f = 32e-12;
  real c2_f = 2e-12;
  real preset_ohm = 2e3;

  // Typical band table: 5.55 GHz at code 0, 63.3 MHz a code
  function automatic void set_defaults();
    for (int code = 0; code < 16; code++) band_hz[code] = 5.55e9 + 63.3e6 * code;
  endfunction

  // Amplitude that a tail code settles to while the core runs
  function automatic real tail_amplitude(input logic [2:0] code);
    return amp_tail_v[code] >= 0.0 ? amp_tail_v[code] : amp_code0_v + amp_per_code_v * real'(code);
  endfunction

  // Frequency shift of a tail code against code 7
  function automatic real tail_shift(input logic [2:0] code);
    return tail_table != 0 ? tail_offset_hz[code] : tail_hz * (real'(code) - 7.0);
  endfunction

  // Read overrides as +name=value
  function automatic void read_plusargs();
    string name;
    void'($value$plusargs("step_s=%e", step_s));
    void'($value$plusargs("ref_hz=%e", ref_hz));
    void'($value$plusargs("ref_duty=%e", ref_duty));
    void'($value$plusargs("ldo_ready_s=%e", ldo_ready_s));
    void'($value$plusargs("vddvco_v=%e", vddvco_v));
    void'($value$plusargs("kvco_hz_per_v=%e", kvco_hz_per_v));
    void'($value$plusargs("tail_hz=%e", tail_hz));
    void'($value$plusargs("pushing_hz_per_v=%e", pushing_hz_per_v));
    void'($value$plusargs("vctrl_preset_v=%e", vctrl_preset_v));
    void'($value$plusargs("vctrl_low_v=%e", vctrl_low_v));
    void'($value$plusargs("vctrl_high_v=%e", vctrl_high_v));
    void'($value$plusargs("vco_start_s=%e", vco_start_s));
    void'($value$plusargs("vco_silent=%d", vco_silent));
    void'($value$plusargs("amp_code0_v=%e", amp_code0_v));
    void'($value$plusargs("amp_per_code_v=%e", amp_per_code_v));
    void'($value$plusargs("amp_tau_s=%e", amp_tau_s));
    void'($value$plusargs("amp_ok_v=%e", amp_ok_v));
    void'($value$plusargs("div_delay_s=%e", div_delay_s));
    void'($value$plusargs("div4_delay_s=%e", div4_delay_s));
    void'($value$plusargs("div_free_hz=%e", div_free_hz));
    void'($value$plusargs("wd_skew_s=%e", wd_skew_s));
    void'($value$plusargs("refbuf_delay_s=%e", refbuf_delay_s));
    void'($value$plusargs("pfd_reset_s=%e", pfd_reset_s));
    void'($value$plusargs("near_window_s=%e", near_window_s));
    void'($value$plusargs("fllcp_a=%e", fllcp_a));
    void'($value$plusargs("fllcp_mismatch=%e", fllcp_mismatch));
    void'($value$plusargs("fllcp_open_s=%e", fllcp_open_s));
    void'($value$plusargs("kpd_v_per_rad=%e", kpd_v_per_rad));
    void'($value$plusargs("gm_s=%e", gm_s));
    void'($value$plusargs("sscp_linear_v=%e", sscp_linear_v));
    void'($value$plusargs("sscp_leak_a=%e", sscp_leak_a));
    void'($value$plusargs("r_ohm=%e", r_ohm));
    void'($value$plusargs("c1_f=%e", c1_f));
    void'($value$plusargs("c2_f=%e", c2_f));
    void'($value$plusargs("preset_ohm=%e", preset_ohm));
    for (int code = 0; code < 16; code++) begin
      name = $sformatf("band%0d_hz=%%e", code);
      void'($value$plusargs(name, band_hz[code]));
    end
    for (int code = 0; code < 8; code++) begin
      name = $sformatf("amp_tail%0d_v=%%e", code);
      void'($value$plusargs(name, amp_tail_v[code]));
      name = $sformatf("tail%0d_offset_hz=%%e", code);
      if ($value$plusargs(name, tail_offset_hz[code])) tail_table = 1;
    end
  endfunction

  // Ranges a fitted set must stay within; return the number of violations
  function automatic int check_ranges();
    int bad = 0;
    if (!(step_s >= 5e-12 && step_s <= 50e-12)) begin $display("parameter step_s out of range: %g", step_s); bad++; end
    if (!(ref_hz >= 150e6 && ref_hz <= 250e6)) begin $display("parameter ref_hz out of range: %g", ref_hz); bad++; end
    if (!(ref_duty >= 0.4 && ref_duty <= 0.6)) begin $display("parameter ref_duty out of range: %g", ref_duty); bad++; end
    if (!(ldo_ready_s > 0.0 && ldo_ready_s <= 10e-6)) begin $display("parameter ldo_ready_s out of range: %g", ldo_ready_s); bad++; end
    if (!(vddvco_v >= 0.9 && vddvco_v <= 1.1)) begin $display("parameter vddvco_v out of range: %g", vddvco_v); bad++; end
    for (int code = 0; code < 16; code++)
      if (!(band_hz[code] >= 4e9 && band_hz[code] <= 8e9)) begin
        $display("parameter band%0d_hz out of range: %g", code, band_hz[code]);
        bad++;
      end
    if (!(kvco_hz_per_v >= 50e6 && kvco_hz_per_v <= 2e9)) begin $display("parameter kvco_hz_per_v out of range: %g", kvco_hz_per_v); bad++; end
    if (!(tail_hz >= -100e6 && tail_hz <= 100e6)) begin $display("parameter tail_hz out of range: %g", tail_hz); bad++; end
    if (!(vctrl_low_v >= 0.0 && vctrl_low_v < vctrl_preset_v && vctrl_preset_v < vctrl_high_v && vctrl_high_v <= 1.2)) begin
      $display("parameters vctrl_low_v, vctrl_preset_v, vctrl_high_v out of order: %g %g %g", vctrl_low_v, vctrl_preset_v, vctrl_high_v);
      bad++;
    end
    if (!(vco_start_s >= 0.0 && vco_start_s <= 20e-6)) begin $display("parameter vco_start_s out of range: %g", vco_start_s); bad++; end
    if (!(amp_code0_v >= 0.0 && amp_per_code_v > 0.0 && amp_ok_v > 0.0 && amp_tau_s > 0.0)) begin
      $display("amplitude parameters out of range: %g %g %g %g", amp_code0_v, amp_per_code_v, amp_ok_v, amp_tau_s);
      bad++;
    end
    for (int code = 0; code < 8; code++)
      if (!(amp_tail_v[code] < 2.0)) begin
        $display("parameter amp_tail%0d_v out of range: %g", code, amp_tail_v[code]);
        bad++;
      end
    for (int code = 0; code < 8; code++)
      if (!(tail_offset_hz[code] > -500e6 && tail_offset_hz[code] < 500e6)) begin
        $display("parameter tail%0d_offset_hz out of range: %g", code, tail_offset_hz[code]);
        bad++;
      end
    if (!(div_free_hz >= 0.0 && div_free_hz < 4e9)) begin $display("parameter div_free_hz out of range: %g", div_free_hz); bad++; end
    if (!(div_delay_s >= 0.0 && div_delay_s < 1e-9 && div4_delay_s >= 0.0 && div4_delay_s < 1e-9)) begin $display("divider delays out of range: %g %g", div_delay_s, div4_delay_s); bad++; end
    if (!(wd_skew_s > -5e-9 && wd_skew_s < 5e-9)) begin $display("parameter wd_skew_s out of range: %g", wd_skew_s); bad++; end
    if (!(refbuf_delay_s >= 0.0 && refbuf_delay_s < 1e-9)) begin $display("parameter refbuf_delay_s out of range: %g", refbuf_delay_s); bad++; end
    if (!(pfd_reset_s >= 50e-12 && pfd_reset_s <= 1e-9)) begin $display("parameter pfd_reset_s out of range: %g", pfd_reset_s); bad++; end
    if (!(near_window_s >= 0.1e-9 && near_window_s <= 1e-9)) begin $display("parameter near_window_s out of range: %g", near_window_s); bad++; end
    if (!(fllcp_a > 10e-6 && fllcp_a < 2e-3 && fllcp_mismatch > -0.5 && fllcp_mismatch < 0.5)) begin $display("fllcp parameters out of range: %g %g", fllcp_a, fllcp_mismatch); bad++; end
    if (!(fllcp_open_s > ref_duty / ref_hz && fllcp_open_s < 13.0 / ref_hz)) begin $display("parameter fllcp_open_s out of range: %g", fllcp_open_s); bad++; end
    if (!(kpd_v_per_rad > 0.1 && kpd_v_per_rad < 2.0)) begin $display("parameter kpd_v_per_rad out of range: %g", kpd_v_per_rad); bad++; end
    if (!(gm_s > 0.5e-6 && gm_s < 100e-6)) begin $display("parameter gm_s out of range: %g", gm_s); bad++; end
    if (!(sscp_linear_v > 0.01 && sscp_linear_v < 1.0 && sscp_leak_a > -1e-6 && sscp_leak_a < 1e-6)) begin $display("sscp parameters out of range: %g %g", sscp_linear_v, sscp_leak_a); bad++; end
    if (!(r_ohm > 100.0 && r_ohm < 100e3 && c1_f > 1e-12 && c1_f < 500e-12 && c2_f > 0.1e-12 && c2_f < 50e-12)) begin
      $display("filter parameters out of range: %g %g %g", r_ohm, c1_f, c2_f);
      bad++;
    end
    if (!(preset_ohm > 10.0 && preset_ohm < 100e3)) begin $display("parameter preset_ohm out of range: %g", preset_ohm); bad++; end
    // Explicit integration needs the fastest filter time constant well above the step
    if (!(preset_ohm * c2_f > 20.0 * step_s && r_ohm * c2_f > 20.0 * step_s)) begin $display("filter time constants too short for step_s %g", step_s); bad++; end
    return bad;
  endfunction

endpackage
