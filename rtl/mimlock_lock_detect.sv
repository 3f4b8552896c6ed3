// Lock detector

/* verilator lint_off SYMRSVDWORD */

module mimlock_lock_detect (
  input  logic       clk_ctl,
  input  logic       rst_ctl_n,
  input  logic       clear,
  input  logic       near,
  output logic       pair_near,
  output logic [7:0] near_run,
  output logic [2:0] miss_run
);

  // Sample near on both clk_ctl edges, one sample a reference cycle
  // near is registered in the PFD on the falling reference edge, so it is steady at both
  // edges of clk_ctl (ref / 2) and needs no synchroniser.
  logic near_rise, near_fall;

  always_ff @(negedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) near_fall <= 1'b0;
    else near_fall <= near;

  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) near_rise <= 1'b0;
    else near_rise <= near;

  // Runs of cycles with and without near, earlier sample first
  logic first, second;
  assign first = near_rise;
  assign second = near_fall;
  assign pair_near = first && second;

  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) begin
      near_run <= '0;
      miss_run <= '0;
    end else if (clear) begin
      near_run <= '0;
      miss_run <= '0;
    end else begin
      if (!second) near_run <= '0;
      else if (!first) near_run <= 8'd1;
      else if (near_run < 8'd254) near_run <= near_run + 8'd2;
      else near_run <= 8'd255;

      if (second) miss_run <= '0;
      else if (first) miss_run <= 3'd1;
      else if (miss_run < 3'd6) miss_run <= miss_run + 3'd2;
      else miss_run <= 3'd7;
    end

endmodule
