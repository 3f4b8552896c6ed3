// Three-state PFD with coincidence flag

`timescale 1ps/1fs

module mimlock_rn_pfd
  import mimlock_rn_params::*;
(
  input  logic ref_pfd,
  input  logic div,
  output logic up,
  output logic dn,
  output logic near
);

  real up_at = 0.0, dn_at = 0.0;
  logic up_early, dn_early;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    near = 1'b0;
    up_early = 1'b0;
    dn_early = 1'b0;
  end

  // Each edge sets its flip-flop and samples the other's delayed copy
  always @(posedge ref_pfd)
    if (!up) begin
      up = 1'b1;
      up_at = $realtime * 1e-12;
      dn_early = dn && up_at - dn_at > near_window_s;
    end

  always @(posedge div)
    if (!dn) begin
      dn = 1'b1;
      dn_at = $realtime * 1e-12;
      up_early = up && dn_at - up_at > near_window_s;
    end

  // Reset both after the reset-path delay
  always @(posedge up or posedge dn)
    if (up && dn) begin
      up <= #(pfd_reset_s * 1e12) 1'b0;
      dn <= #(pfd_reset_s * 1e12) 1'b0;
    end

  // Register near on the falling reference edge
  always @(negedge ref_pfd) near <= !(up_early || dn_early);

endmodule
