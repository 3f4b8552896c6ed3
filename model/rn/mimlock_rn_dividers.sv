// div30 and div4 from the VCO phase

`timescale 1ps/1fs

module mimlock_rn_dividers
  import mimlock_rn_params::*;
(
  input  logic step,
  input  logic en_div,
  input  real  phase,
  input  real  phase_time,
  input  real  freq,
  output logic div,
  output logic clk_wd,
  output logic cnt
);

  localparam real HALF_PERIOD_CYCLES = 15.0;

  real next_edge, now, here, crossing, delay, rate, free_cycles = 0.0, last_now = 0.0;
  logic armed, div_state, wd_state, cnt_state;

  initial begin
    div = 1'b0;
    clk_wd = 1'b0;
    cnt = 1'b0;
    armed = 1'b0;
    div_state = 1'b0;
    wd_state = 1'b0;
    cnt_state = 1'b0;
  end

  // Schedule each divider edge at the exact time the phase crosses its count
  // Each edge gets its own delayed process: Verilator keeps one pending value for a delayed
  // nonblocking assignment, so two in flight on one signal lose the first.
  always @(posedge step) begin
    now = $realtime * 1e-12;

    // A still tank leaves the divider free-running at its own rate, counted in VCO cycles
    rate = freq > 0.0 ? freq : 2.0 * div_free_hz;
    if (en_div && freq <= 0.0) free_cycles += rate * (now - last_now);
    last_now = now;

    if (!en_div) begin
      armed = 1'b0;
      div_state = 1'b0;
      wd_state = 1'b0;
      cnt_state = 1'b0;
      div <= 1'b0;
      clk_wd <= 1'b0;
      cnt <= 1'b0;
    end else if (rate > 0.0) begin
      here = phase + freq * (now - phase_time) + free_cycles;
      if (!armed) begin
        next_edge = here + HALF_PERIOD_CYCLES;
        armed = 1'b1;
      end
      crossing = now + (next_edge - here) / rate;
      while (crossing < now + step_s) begin
        delay = crossing > now ? crossing - now : 0.0;
        div_state = ~div_state;
        fork
          automatic logic value = div_state;
          automatic real wait_ps = (delay + div_delay_s) * 1e12;
          begin #(wait_ps) div = value; end
        join_none
        if (div_state) begin
          wd_state = ~wd_state;
          fork
            automatic logic value = wd_state;
            automatic real wait_ps = (delay + div_delay_s + div4_delay_s + wd_skew_s) * 1e12;
            begin #(wait_ps) clk_wd = value; end
          join_none
          if (wd_state) begin
            cnt_state = ~cnt_state;
            fork
              automatic logic value = cnt_state;
              automatic real wait_ps = (delay + div_delay_s + 2.0 * div4_delay_s + wd_skew_s) * 1e12;
              begin #(wait_ps) cnt = value; end
            join_none
          end
        end
        next_edge += HALF_PERIOD_CYCLES;
        crossing = now + (next_edge - here) / rate;
      end
    end
  end

endmodule
