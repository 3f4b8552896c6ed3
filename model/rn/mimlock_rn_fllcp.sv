// Helper-loop charge pump

`timescale 1ps/1fs

module mimlock_rn_fllcp
  import mimlock_rn_params::*;
(
  input  logic step,
  input  logic up,
  input  logic dn,
  input  logic en,
  input  logic ref_pfd,
  output real  charge
);

  real total = 0.0, current = 0.0, since = 0.0, now, rose_at = 0.0;
  logic enabled = 1'b0;

  initial charge = 0.0;

  always @(posedge ref_pfd) rose_at = $realtime * 1e-12;

  // Integrate the pulse current exactly between its edges
  // The enable latch is open while the reference is low or has stayed high past the timer, as in the circuit
  always @(up or dn or en or ref_pfd or posedge step) begin
    now = $realtime * 1e-12;
    total += current * (now - since);
    since = now;
    if (!ref_pfd || now - rose_at >= fllcp_open_s) enabled = en;
    current = enabled ? (up ? fllcp_a * (1.0 + fllcp_mismatch / 2.0) : 0.0)
                 - (dn ? fllcp_a * (1.0 - fllcp_mismatch / 2.0) : 0.0) : 0.0;
    charge = total;
  end

endmodule
