// Reference buffer and clk_ctl divider

`timescale 1ps/1fs

module mimlock_rn_refbuf
  import mimlock_rn_params::*;
(
  input  logic ref_in,
  output logic smp,
  output logic ref_pfd,
  output logic clk_ctl
);

  logic ctl_state;

  initial begin
    smp = 1'b0;
    ref_pfd = 1'b0;
    clk_ctl = 1'b0;
    ctl_state = 1'b0;
  end

  // The sampling edge is the phase reference of the model
  always @(ref_in) begin
    smp <= ref_in;
    ref_pfd <= #(refbuf_delay_s * 1e12) ref_in;
  end

  always @(posedge ref_in) begin
    ctl_state = ~ctl_state;
    clk_ctl <= #(refbuf_delay_s * 1e12) ctl_state;
  end

endmodule
