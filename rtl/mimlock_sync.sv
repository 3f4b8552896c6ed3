// Two-flop synchroniser

module mimlock_sync #(
  parameter bit RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic stage;

`ifdef MIMLOCK_SYNC_MODEL
  // Resolve an input that moved within the aperture before the edge at random, as a
  // metastable first stage would. Simulation only: the bench seeds $urandom. The copy
  // delayed by the aperture still holds the old value when d has just moved.
  logic d_before;
  assign #40ps d_before = d;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) {q, stage} <= {2{RESET_VALUE}};
    else if (d != d_before && $urandom_range(1) == 1) {q, stage} <= {stage, d_before};
    else {q, stage} <= {stage, d};
`else
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, stage} <= {2{RESET_VALUE}};
    else {q, stage} <= {stage, d};
`endif

endmodule
