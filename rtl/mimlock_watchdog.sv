// Watchdog and heartbeat

// Three quiet clk_wd cycles after the last seen toggle edge raise ref_lost, at most six clk_wd
// periods after the last reference edge: 13.0 reference periods at a 5.55 GHz trial code,
// where four would give 15.2. Toggle edges 20 ns apart never reach the counter four clk_wd
// cycles apart for a VCO below 8.9 GHz, even with one late synchroniser resolution, so three
// raise no false flag.
module mimlock_watchdog #(
  parameter int QUIET_LIMIT = 3
) (
  input  logic clk_ctl,
  input  logic rst_ctl_n,
  input  logic clk_wd,
  input  logic rst_wd_n,
  output logic ref_lost,
  output logic heartbeat
);

  localparam int QUIET_BITS = $clog2(QUIET_LIMIT + 1);

  // Reference toggle, period of four clk_ctl cycles
  logic [1:0] ref_divider;
  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) ref_divider <= '0;
    else ref_divider <= ref_divider + 2'd1;

  // Count clk_wd cycles without a toggle edge
  logic toggle_sync, toggle_last;
  logic [QUIET_BITS-1:0] quiet;

  mimlock_sync toggle_synchroniser (.clk(clk_wd), .rst_n(rst_wd_n), .d(ref_divider[1]), .q(toggle_sync));

  always_ff @(posedge clk_wd or negedge rst_wd_n)
    if (!rst_wd_n) begin
      toggle_last <= 1'b0;
      quiet <= '0;
      ref_lost <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      if (toggle_sync != toggle_last) begin
        quiet <= '0;
        ref_lost <= 1'b0;
      end else if (quiet != QUIET_BITS'(QUIET_LIMIT)) begin
        quiet <= quiet + 1'b1;
        ref_lost <= quiet == QUIET_BITS'(QUIET_LIMIT - 1);
      end
    end

  // Heartbeat toggle from clk_wd, same period, seen in clk_ctl
  logic [1:0] wd_divider;
  logic beat_sync, beat_last;

  always_ff @(posedge clk_wd or negedge rst_wd_n)
    if (!rst_wd_n) wd_divider <= '0;
    else wd_divider <= wd_divider + 2'd1;

  mimlock_sync beat_synchroniser (.clk(clk_ctl), .rst_n(rst_ctl_n), .d(wd_divider[1]), .q(beat_sync));

  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) beat_last <= 1'b0;
    else beat_last <= beat_sync;

  assign heartbeat = beat_sync != beat_last;

endmodule
