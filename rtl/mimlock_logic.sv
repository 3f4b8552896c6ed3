// mimlock control logic

// The analog side names its coincidence flag near
/* verilator lint_off SYMRSVDWORD */

module mimlock_logic (
  input  logic       rst_n,
  input  logic       clk_ctl,
  input  logic       clk_wd,
  input  logic       cnt,
  input  logic       ldo_ok,
  input  logic       amp_ok,
  input  logic       near,

  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic [3:0] band,
  output logic [2:0] tail,
  output logic       en,
  output logic       preset,
  output logic       en_fll,
  output logic       en_ss,
  output logic       en_out,
  output logic       en_div,
  output logic       locked,
  output logic       cal_fail
);

  // Resets of both clock domains
  logic rst_ctl_n, rst_wd_n;
  mimlock_reset_sync ctl_reset (.clk(clk_ctl), .rst_n(rst_n), .rst_sync_n(rst_ctl_n));
  mimlock_reset_sync wd_reset (.clk(clk_wd), .rst_n(rst_n), .rst_sync_n(rst_wd_n));

  // Watchdog
  logic ref_lost, heartbeat;
  mimlock_watchdog watchdog (
    .clk_ctl, .rst_ctl_n, .clk_wd, .rst_wd_n, .ref_lost, .heartbeat
  );

  // ref_lost into clk_ctl: set at once, because clk_ctl has stopped, released in step
  // No reset of its own: rst_n clears ref_lost at once, and clk_ctl shifts the pair clear
  // in the two cycles before rst_ctl_n releases.
  logic ref_lost_stage, ref_lost_ctl;
  always_ff @(posedge clk_ctl or posedge ref_lost)
    if (ref_lost) {ref_lost_ctl, ref_lost_stage} <= 2'b11;
    else {ref_lost_ctl, ref_lost_stage} <= {ref_lost_stage, 1'b0};

  // Level inputs
  logic ldo_ok_sync, amp_ok_sync;
  mimlock_sync ldo_ok_synchroniser (.clk(clk_ctl), .rst_n(rst_ctl_n), .d(ldo_ok), .q(ldo_ok_sync));
  mimlock_sync amp_ok_synchroniser (.clk(clk_ctl), .rst_n(rst_ctl_n), .d(amp_ok), .q(amp_ok_sync));

  // Band counter
  logic window_start, window_abort, window_busy, window_done;
  logic [7:0] window_count;
  mimlock_band_counter band_counter (
    .clk_ctl, .rst_ctl_n, .start(window_start), .abort(window_abort), .busy(window_busy),
    .done(window_done), .count(window_count), .clk_wd, .rst_wd_n, .cnt
  );

  // Lock detector
  logic detect_clear, pair_near;
  logic [7:0] near_run;
  logic [2:0] miss_run;
  mimlock_lock_detect lock_detect (
    .clk_ctl, .rst_ctl_n, .clear(detect_clear), .near, .pair_near, .near_run, .miss_run
  );

  // Registers
  logic run, force_codes, restart, retried, codes_done;
  logic [3:0] force_band, state;
  logic [2:0] force_tail;
  logic [3:0] band_limit;
  logic [1:0] lock_tolerance;
  logic [7:0] last_count;
  mimlock_registers registers (
    .clk_ctl, .rst_ctl_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .run, .force_codes, .restart, .force_band, .force_tail, .lock_tolerance, .band_limit,
    .state, .locked, .cal_fail, .ref_lost(ref_lost_ctl), .retried, .band, .tail, .codes_done,
    .last_count
  );

  // Sequencer
  logic en_fll_state, en_ss_state, en_out_state;
  mimlock_sequencer sequencer (
    .clk_ctl, .rst_ctl_n, .run, .force_codes, .restart, .force_band, .force_tail,
    .lock_tolerance, .band_limit, .ldo_ok(ldo_ok_sync), .amp_ok(amp_ok_sync),
    .ref_lost(ref_lost_ctl), .heartbeat, .window_start, .window_abort, .window_busy,
    .window_done, .window_count, .detect_clear, .pair_near, .near_run, .miss_run, .state,
    .band, .tail, .en, .en_div, .preset, .en_fll(en_fll_state), .en_ss(en_ss_state),
    .en_out(en_out_state), .locked, .cal_fail, .retried, .codes_done, .last_count
  );

  // Pumps and the output gate close on ref_lost itself, because clk_ctl has stopped
  assign en_fll = en_fll_state && !ref_lost;
  assign en_ss = en_ss_state && !ref_lost;
  assign en_out = en_out_state && !ref_lost;

endmodule
