// Sub-sampling phase detector

`timescale 1ps/1fs

module mimlock_rn_sspd
  import mimlock_rn_params::*;
(
  input  logic smp,
  input  real  phase,
  input  real  phase_time,
  input  real  freq,
  output real  held
);

  localparam real TWO_PI = 6.283185307179586;

  real cycles;

  initial held = 0.0;

  // Hold 2A sin(phase error) from the sampling edge
  always @(posedge smp) begin
    cycles = phase + freq * ($realtime * 1e-12 - phase_time);
    held <= freq > 0.0 ? kpd_v_per_rad * $sin(TWO_PI * (cycles - $floor(cycles))) : 0.0;
  end

endmodule
