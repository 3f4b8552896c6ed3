// mimlock logic testbench on the real-number model

`timescale 1ps/1fs

/* verilator lint_off SYMRSVDWORD */
module logic_tb;
  import mimlock_rn_params::*;

  localparam logic [3:0] RESET = 4'd0;
  localparam logic [3:0] LDO_WAIT = 4'd1;
  localparam logic [3:0] BAND_SEARCH = 4'd2;
  localparam logic [3:0] AMP_TRIM = 4'd3;
  localparam logic [3:0] BAND_CHECK = 4'd4;
  localparam logic [3:0] FLL_ACQ = 4'd5;
  localparam logic [3:0] HANDOVER = 4'd6;
  localparam logic [3:0] LOCK_WAIT = 4'd7;
  localparam logic [3:0] LOCKED = 4'd8;
  localparam logic [3:0] CAL_FAIL = 4'd9;
  localparam logic [3:0] HOLD = 4'd10;

  localparam real SUPPLY_RAMP_S = 1e-6;
  localparam real REF_STOP_S = 2e-6;

  // Logic and model
  logic step = 1'b0, ref_in = 1'b0, rst_n = 1'b0;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0, reg_rdata;
  logic clk_ctl, clk_wd, cnt, ldo_ok, amp_ok, near, smp, ref_pfd, div, up, dn, running;
  logic [3:0] band;
  logic [2:0] tail;
  logic en, preset, en_fll, en_ss, en_out, en_div, locked, cal_fail;
  real vddvco, vctrl, phase, phase_time, freq, amplitude, held, charge_fll, charge_ss;

  mimlock_logic dut (
    .rst_n, .clk_ctl, .clk_wd, .cnt, .ldo_ok, .amp_ok, .near, .reg_we, .reg_addr, .reg_wdata,
    .reg_rdata, .band, .tail, .en, .preset, .en_fll, .en_ss, .en_out, .en_div, .locked, .cal_fail
  );

  mimlock_rn_ldo ldo (.step, .en, .vddvco, .ldo_ok);
  mimlock_rn_vco vco (.step, .band, .tail, .vctrl, .vddvco, .phase, .phase_time, .freq, .amplitude, .running);
  mimlock_rn_peakdet peakdet (.step, .amplitude, .vddvco, .amp_ok);
  mimlock_rn_dividers dividers (.step, .en_div, .phase, .phase_time, .freq, .div, .clk_wd, .cnt);
  mimlock_rn_refbuf refbuf (.ref_in, .smp, .ref_pfd, .clk_ctl);
  mimlock_rn_pfd pfd (.ref_pfd, .div, .up, .dn, .near);
  mimlock_rn_fllcp fllcp (.step, .up, .dn, .en(en_fll), .ref_pfd, .charge(charge_fll));
  mimlock_rn_sspd sspd (.smp, .phase, .phase_time, .freq, .held);
  mimlock_rn_sscp sscp (.step, .en(en_ss), .smp, .held, .charge(charge_ss));
  mimlock_rn_lpf lpf (.step, .preset, .charge_fll, .charge_ss, .vctrl);

  // Case bookkeeping
  string case_name, scenario;
  int failures = 0;
  bit configured = 1'b0;
  real target_hz, ref_period_s;

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  function automatic void fail(input string reason);
    failures++;
    $display("case %s: fail: %s", case_name, reason);
  endfunction

  task automatic pause(input real seconds);
    #(seconds * 1e12);
  endtask

  // Time base and reference
  bit ref_run = 1'b1, ref_stopped = 1'b0, stop_high = 1'b0;
  real last_ref_edge = 0.0;

  initial begin
    wait (configured);
    forever #(step_s * 0.5e12) step = ~step;
  end

  initial begin
    wait (configured);
    // A stop high leaves the reference high after its next rising edge, and the reference falls
    // for a low phase before it returns
    forever begin
      if (ref_run || (stop_high && !ref_in)) begin
        if (ref_in) begin
          ref_in = 1'b0;
          #((1.0 - ref_duty) / ref_hz * 1e12);
        end
        ref_in = 1'b1;
        last_ref_edge = now_s();
        ref_stopped = 1'b0;
        #(ref_duty / ref_hz * 1e12);
        if (ref_run || !stop_high) begin
          ref_in = 1'b0;
          #((1.0 - ref_duty) / ref_hz * 1e12);
        end
      end else begin
        ref_stopped = 1'b1;
        #100;
      end
    end
  end

  // Monitors: the output gate, lock times, code changes
  real locked_at = -1.0, first_locked_at = -1.0, en_out_fell_at = -1.0, state_entered_at[16];
  int en_out_outside = 0, en_out_late = 0, codes_moved = 0;
  bit watch_codes = 1'b0;
  logic [3:0] state_before = RESET;

  initial for (int index = 0; index < 16; index++) state_entered_at[index] = -1.0;

  always @(posedge locked) begin
    locked_at = now_s();
    if (first_locked_at < 0.0) first_locked_at = locked_at;
  end

  always @(negedge en_out) en_out_fell_at = now_s();

  // Handing over must not cut a helper-pump pulse short; ref_lost and a timeout may
  int pulses_cut = 0;
  always @(negedge fllcp.enabled) if ((up || dn) && dut.state == HANDOVER && !dut.ref_lost) pulses_cut++;

  // en_div may rise only once the oscillator has shown its amplitude
  bit amp_seen = 1'b0;
  int en_div_early = 0;
  always @(posedge amp_ok) amp_seen = 1'b1;
  always @(posedge en_div) if (!amp_seen) en_div_early++;

  // The sequencer's state changes only on clk_ctl's rising edge
  always @(posedge clk_ctl) begin
    automatic real left_at = now_s();
    automatic logic [3:0] previous = state_before;
    #1;
    if (dut.state != previous) begin
      $display("  %s: state %0d at %.3f us, band %0d tail %0d, vctrl %.3f V", case_name, dut.state, left_at * 1e6,
               band, tail, vctrl);
      state_before = dut.state;
      state_entered_at[dut.state] = left_at;
      if (previous == LOCKED && (en_out || !(en_out_fell_at >= 0.0 && en_out_fell_at < left_at))) en_out_late++;
    end
  end

  always @(negedge clk_ctl) if (en_out && dut.state != LOCKED) en_out_outside++;

  always @(band or tail) if (watch_codes) codes_moved++;

  // Trim record: lowest code tried and the code kept, for every pass through AMP_TRIM
  int trim_lowest = 8, trim_kept = -1, trims = 0;
  logic [3:0] state_after_hold = RESET;
  always @(posedge clk_ctl) begin
    automatic logic [3:0] was = dut.state;
    #2;
    if (was != AMP_TRIM && dut.state == AMP_TRIM) begin
      trim_lowest = 8;
      trims++;
    end
    if (dut.state == AMP_TRIM && int'(tail) < trim_lowest) trim_lowest = int'(tail);
    if (was == AMP_TRIM && dut.state != AMP_TRIM) begin
      trim_kept = int'(tail);
      $display("  %s: trim tried down to tail %0d, kept %0d, band %0d", case_name, trim_lowest, trim_kept, band);
    end
    if (was == HOLD && dut.state != HOLD) state_after_hold = dut.state;
  end

  // Window counts seen
  int count_low = 255, count_high = 0;
  bit watch_counts = 1'b0;
  always @(posedge clk_ctl)
    if (watch_counts && dut.window_done) begin
      if (int'(dut.window_count) < count_low) count_low = int'(dut.window_count);
      if (int'(dut.window_count) > count_high) count_high = int'(dut.window_count);
    end

  // Search trials, printed for the record
  always @(posedge clk_ctl)
    if (dut.window_done && (dut.state == BAND_SEARCH || dut.state == BAND_CHECK))
      $display("  %s: band %0d read %0d at %.3f us", case_name, band, dut.window_count, now_s() * 1e6);

  // Waits
  task automatic wait_state(input logic [3:0] target, input real limit_s, output bit reached);
    real deadline;
    deadline = now_s() + limit_s;
    while (dut.state != target && now_s() < deadline) #1000;
    reached = dut.state == target;
  endtask

  task automatic wait_lock(input real limit_s, output bit reached);
    wait_state(LOCKED, limit_s, reached);
  endtask

  // Lock quality: band within the fine range, vctrl in the lock window, N = 30
  function automatic real vco_cycles();
    return phase + freq * (now_s() - phase_time);
  endfunction

  task automatic check_lock(input string label);
    real tune, start_cycles, start_time, ratio;
    tune = vctrl_preset_v + (target_hz - band_hz[band] - tail_shift(tail)) / kvco_hz_per_v;
    if (tune < 0.3 || tune > 0.7) fail($sformatf("%s: band %0d tail %0d need vctrl %.3f V, outside 0.3-0.7 V", label, band, tail, tune));
    pause(1e-6);
    if (dut.state != LOCKED) begin
      fail($sformatf("%s: lost lock within 1 us (state %0d)", label, dut.state));
      return;
    end
    if (vctrl < 0.3 || vctrl > 0.7) fail($sformatf("%s: vctrl %.3f V outside 0.3-0.7 V in lock", label, vctrl));
    start_cycles = vco_cycles();
    start_time = now_s();
    pause(1e-6);
    ratio = (vco_cycles() - start_cycles) / (now_s() - start_time) / ref_hz;
    if (ratio < 29.997 || ratio > 30.003) fail($sformatf("%s: VCO runs at %.4f reference cycles", label, ratio));
    $display("  %s: %s locked, band %0d tail %0d, vctrl %.3f V, ratio %.5f", case_name, label, band, tail, vctrl, ratio);
  endtask

  // Stop the reference for a while and account for the flag, the codes and the pumps
  real worst_flag_periods = 0.0, worst_pump_periods = 0.0;

  // A pump counts as on while its enable is high or its own current is more than its leakage
  function automatic real pump_current();
    return (fllcp.current < 0.0 ? -fllcp.current : fllcp.current)
         + (sscp.current > sscp_leak_a ? sscp.current - sscp_leak_a : sscp_leak_a - sscp.current);
  endfunction

  task automatic stop_reference(input real seconds, output real returned_at);
    real last_edge, flag_at, grace, pump_on, pump_charge, current, deadline;
    bit held_seen, stopped_high;
    logic [3:0] stopped_in;
    flag_at = -1.0;
    pump_on = 0.0;
    pump_charge = 0.0;
    ref_run = 1'b0;
    wait (ref_stopped);
    last_edge = last_ref_edge;
    stopped_in = dut.state;
    stopped_high = ref_in;
    #1000;
    codes_moved = 0;
    watch_codes = 1'b1;
    while (now_s() < last_edge + seconds) begin
      #100;
      if (dut.ref_lost && flag_at < 0.0) flag_at = now_s();
      grace = flag_at >= 0.0 ? flag_at : last_edge + 16.0 * ref_period_s;
      if (now_s() > grace) begin
        current = pump_current();
        if (en_fll || en_ss || current > 0.0) pump_on += 100e-12;
        pump_charge += current * 100e-12;
      end
    end
    ref_run = 1'b1;
    wait (!ref_stopped);
    returned_at = now_s();

    // Codes stay put until the sequencer has left HOLD
    held_seen = 1'b0;
    deadline = now_s() + 2e-6;
    while (now_s() < deadline && !(held_seen && dut.state != HOLD)) begin
      #1000;
      if (dut.state == HOLD) held_seen = 1'b1;
    end
    watch_codes = 1'b0;
    if (!held_seen) fail("the sequencer never entered HOLD");
    else if (dut.state == HOLD) fail("the sequencer stayed in HOLD after the reference returned");

    if (flag_at < 0.0) begin
      fail("ref_lost never rose");
      worst_flag_periods = 999.0;
    end else begin
      if ((flag_at - last_edge) / ref_period_s > worst_flag_periods) worst_flag_periods = (flag_at - last_edge) / ref_period_s;
      if ((flag_at - last_edge) / ref_period_s > 16.0) fail($sformatf("ref_lost after %.2f reference periods", (flag_at - last_edge) / ref_period_s));
    end
    if ($ceil(pump_on / ref_period_s) > worst_pump_periods) worst_pump_periods = $ceil(pump_on / ref_period_s);
    if (pump_on > 0.0) fail($sformatf("a pump stayed on %.2f ns after the flag and moved %.1f fC", pump_on * 1e9, pump_charge * 1e15));
    if (codes_moved != 0) fail($sformatf("%0d code changes after the reference stopped", codes_moved));
    $display("  %s: reference stopped %s at %.3f us in state %0d, flag after %.2f periods, %.1f fC from the pumps after it",
             case_name, stopped_high ? "high" : "low", last_edge * 1e6, stopped_in,
             flag_at < 0.0 ? 999.0 : (flag_at - last_edge) / ref_period_s, pump_charge * 1e15);
    $display("ref_loss_periods = %.2f", flag_at < 0.0 ? 999.0 : (flag_at - last_edge) / ref_period_s);
    $display("codes_moved = %0d", codes_moved);
    $display("pump_on_periods = %0d", int'($ceil(pump_on / ref_period_s)));
  endtask

  // Register port, driven away from the clk_ctl edge
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk_ctl);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk_ctl);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge clk_ctl);
    reg_addr = address;
    @(negedge clk_ctl);
    value = reg_rdata;
  endtask

  task automatic expect_register(input logic [3:0] address, input logic [7:0] expected, input logic [7:0] mask);
    logic [7:0] value;
    read_register(address, value);
    if ((value & mask) != (expected & mask))
      fail($sformatf("register %0d reads %02h, expected %02h under mask %02h", address, value, expected, mask));
  endtask

  // Case parameters, before any command-line override
  task automatic configure_case();
    case (scenario)
      "ref_stop_search", "ref_stop_aligned": begin
        // The search's first trial runs at the lowest VCO frequency, so the watchdog is slowest
        for (int code = 0; code < 16; code++) band_hz[code] = 5.55e9 + 63.3e6 * (code - 8);
        tail_hz = 0.0;
        tail_table = 0;
      end
      "silent_vco": vco_silent = 1;
      // The first loop's TSPC divide-by-2 toggled at 0.91 GHz on a still tank at tt
      "silent_vco_free": begin
        vco_silent = 1;
        div_free_hz = 0.91e9;
      end
      "silent_in_search_free": div_free_hz = 0.91e9;
      "dead_tail": begin
        // Code 4 does not run, so the trim loses amp_ok there and must restart the core at code 5;
        // the start takes 150 ns, longer than the squegging start seen at ss and -20 C
        for (int code = 0; code < 8; code++) amp_tail_v[code] = code == 4 ? 0.0 : amp_ok_v + 0.05 + 0.02 * real'(code);
        vco_start_s = 150e-9;
      end
      "ref_stop_cal_fail":
        for (int code = 0; code < 16; code++) band_hz[code] = 6.30e9 + 63.3e6 * code;
      "no_lock": begin
        // Too little fine range to pull the nearest band onto the target
        for (int code = 0; code < 16; code++) band_hz[code] = 5.56e9 + 60e6 * code;
        kvco_hz_per_v = 50e6;
        tail_hz = 0.0;
        tail_table = 0;
      end
      "late_vco": vco_start_s = 0.5e-6;
      "band_tie": begin
        for (int code = 0; code < 16; code++) band_hz[code] = 5.966e9 + 60e6 * (code - 6);
        band_hz[5] = 5.907e9;
        band_hz[6] = 5.966e9;
        band_hz[7] = 6.026e9;
        tail_hz = 0.0;
        tail_table = 0;
      end
      "out_of_range":
        for (int code = 0; code < 16; code++) band_hz[code] = 6.30e9 + 63.3e6 * code;
      "tail_shift": begin
        // A missing step leaves the nearest code 62 MHz off; trim then moves it 140 MHz further
        for (int code = 0; code < 16; code++)
          band_hz[code] = code >= 8 ? 6.062e9 + 60e6 * (code - 8) : 5.938e9 + 60e6 * (code - 7);
        tail_hz = -35e6;
        tail_table = 0;
      end
      default: ;
    endcase
  endtask

  // The trim's pick by the sequencer's rule on the model's amplitude table, and the lowest code it may try
  task automatic check_trim();
    int pick;
    pick = 7;
    while (pick > 0 && tail_amplitude(3'(pick - 1)) > amp_ok_v) pick--;
    if (trim_kept < 0) fail("the trim never ended");
    else if (trim_kept != pick) fail($sformatf("trim kept tail %0d, the table's rule gives %0d", trim_kept, pick));
    else if (trim_lowest != (pick > 0 ? pick - 1 : 0)) fail($sformatf("trim tried tail %0d, below the code under its pick %0d", trim_lowest, pick));
    else $display("  %s: trim picked tail %0d as the rule gives, trying only down to %0d", case_name, pick, trim_lowest);
    if (trim_kept >= 0 && int'(tail) != trim_kept) fail($sformatf("locked at tail %0d, the trim kept %0d", tail, trim_kept));
  endtask

  // Cases
  task automatic run_cold_start();
    bit reached;
    wait_lock(20e-6 - now_s(), reached);
    if (!reached) begin
      fail($sformatf("no lock within 20 us of the supply ramp (state %0d)", dut.state));
      return;
    end
    $display("cold_start_us = %.3f", first_locked_at * 1e6);
    $display("picked band %0d tail %0d", band, tail);
    check_trim();
    check_lock("cold start");
  endtask

  // Wait for a state seen just after a clk_ctl edge, so that a state of a few cycles is caught
  task automatic wait_edge_state(input logic [3:0] target, input real limit_s, output bit reached);
    real deadline;
    deadline = now_s() + limit_s;
    reached = 1'b0;
    while (!reached && now_s() < deadline) begin
      @(posedge clk_ctl);
      #2;
      reached = dut.state == target;
    end
  endtask

  // Stop at the clk_ctl edge that enters a state, or a while after it
  task automatic run_ref_stop_at(input logic [3:0] where, input real after_s);
    bit reached;
    real returned_at;
    wait_edge_state(where, 25e-6, reached);
    if (!reached) begin
      fail($sformatf("state %0d never reached", where));
      return;
    end
    if (after_s > 0.0) begin
      pause(after_s);
      @(posedge clk_ctl);
      #2;
    end
    if (dut.state != where) fail($sformatf("left state %0d before the stop", where));
    stop_reference(REF_STOP_S, returned_at);
    wait_lock(20e-6 - (now_s() - returned_at), reached);
    if (!reached) begin
      fail($sformatf("no lock within 20 us of the reference's return (state %0d)", dut.state));
      return;
    end
    $display("  %s: locked %.3f us after the reference returned", case_name, (locked_at - returned_at) * 1e6);
    check_lock("after the stop");
  endtask

  // A stop where clk_wd does not run, so no flag can come: the codes and pumps must stay put
  task automatic unwatched_stop(input real seconds, output real returned_at);
    real last_edge, pump_on;
    ref_run = 1'b0;
    wait (ref_stopped);
    last_edge = last_ref_edge;
    codes_moved = 0;
    watch_codes = 1'b1;
    pump_on = 0.0;
    while (now_s() < last_edge + seconds) begin
      #100;
      if (en_fll || en_ss || pump_current() > 0.0) pump_on += 100e-12;
    end
    watch_codes = 1'b0;
    ref_run = 1'b1;
    wait (!ref_stopped);
    returned_at = now_s();
    if (pump_on > 0.0) fail($sformatf("a pump was enabled %.2f ns during the stop", pump_on * 1e9));
    if (codes_moved != 0) fail($sformatf("%0d code changes while the reference was stopped", codes_moved));
    $display("  %s: reference stopped %.3f us to %.3f us in state %0d with no clk_wd", case_name, last_edge * 1e6,
             returned_at * 1e6, dut.state);
    $display("codes_moved = %0d", codes_moved);
    $display("pump_on_periods = %0d", int'($ceil(pump_on / ref_period_s)));
  endtask

  task automatic run_ref_stop_reset();
    bit reached;
    real returned_at;
    // The reference stops before the power-on reset releases, and returns after it
    pause(0.5e-6);
    fork
      begin pause(0.5e-6); rst_n = 1'b1; end
    join_none
    if (dut.state != RESET) fail($sformatf("not in RESET before the stop (state %0d)", dut.state));
    unwatched_stop(REF_STOP_S, returned_at);
    if (dut.state != RESET) fail($sformatf("left RESET while clk_ctl was stopped (state %0d)", dut.state));
    wait_lock(20e-6, reached);
    if (!reached) begin
      fail($sformatf("no lock within 20 us of the reference's return (state %0d)", dut.state));
      return;
    end
    $display("  %s: locked %.3f us after the reference returned", case_name, (locked_at - returned_at) * 1e6);
    check_lock("after the stop");
  endtask

  task automatic run_ref_stop_ldo_wait();
    bit reached;
    real returned_at;
    wait_edge_state(LDO_WAIT, 5e-6, reached);
    pause(0.3e-6);
    if (dut.state != LDO_WAIT) fail($sformatf("not in LDO_WAIT before the stop (state %0d)", dut.state));
    unwatched_stop(REF_STOP_S, returned_at);
    wait_lock(20e-6, reached);
    if (!reached) begin
      fail($sformatf("no lock within 20 us of the reference's return (state %0d)", dut.state));
      return;
    end
    $display("  %s: locked %.3f us after the reference returned", case_name, (locked_at - returned_at) * 1e6);
    check_lock("after the stop");
  endtask

  task automatic run_ref_stop_cal_fail();
    bit reached;
    real returned_at;
    wait_state(CAL_FAIL, 20e-6, reached);
    if (!reached) begin
      fail($sformatf("no CAL_FAIL with the target outside every band (state %0d)", dut.state));
      return;
    end
    pause(0.5e-6);
    if (en_div) fail("en_div still high in CAL_FAIL");
    unwatched_stop(REF_STOP_S, returned_at);
    pause(2e-6);
    if (dut.state != CAL_FAIL || !cal_fail) fail($sformatf("left CAL_FAIL after the stop (state %0d)", dut.state));
    if (en_fll || en_ss || en_out || en_div) fail("outputs not parked in CAL_FAIL after the stop");
  endtask

  // A second stop while HOLD waits for the flag to clear after the first
  task automatic run_ref_stop_hold();
    bit reached;
    real first_stop;
    wait_lock(20e-6, reached);
    if (!reached) begin
      fail("no lock before the first stop");
      return;
    end
    pause(1e-6);
    ref_run = 1'b0;
    wait (ref_stopped);
    first_stop = now_s();
    pause(REF_STOP_S);
    ref_run = 1'b1;
    run_ref_stop_at(HOLD, 0.0);
    $display("  %s: first stop at %.3f us", case_name, first_stop * 1e6);
  endtask

  // A band step in LOCKED, then a stop inside the re-check it starts
  task automatic run_ref_stop_recheck(input int codes_stepped, input real after_s);
    bit reached;
    real returned_at, stepped_at, code_hz;
    wait_lock(20e-6, reached);
    if (!reached) begin
      fail("no lock before the band step");
      return;
    end
    pause(2e-6);
    stepped_at = now_s();
    code_hz = (band_hz[15] - band_hz[0]) / 15.0;
    for (int code = 0; code < 16; code++) band_hz[code] += real'(codes_stepped) * code_hz;
    while (dut.state != BAND_CHECK && now_s() < stepped_at + 5e-6) @(posedge clk_ctl) #2;
    if (dut.state != BAND_CHECK) begin
      fail($sformatf("no re-check within 5 us of a %0d-code band step (state %0d)", codes_stepped, dut.state));
      return;
    end
    $display("  %s: re-check began %.3f us after a %0d-code step", case_name, (now_s() - stepped_at) * 1e6, codes_stepped);
    pause(after_s);
    @(posedge clk_ctl);
    #2;
    if (dut.state != BAND_CHECK) fail($sformatf("left the re-check before the stop (state %0d)", dut.state));
    stop_reference(REF_STOP_S, returned_at);
    if (state_after_hold != BAND_CHECK) fail($sformatf("resumed at state %0d after the stop, not at the re-check", state_after_hold));
    wait_lock(20e-6, reached);
    if (!reached) begin
      fail($sformatf("no lock within 20 us of the reference's return (state %0d)", dut.state));
      return;
    end
    $display("  %s: locked %.3f us after the reference returned", case_name, (locked_at - returned_at) * 1e6);
    check_lock("after the stop in the re-check");
  endtask

  // The oscillator stops for 12 us in LOCKED, twice. The re-check reads empty windows and ends at the top
  // band, so the helper loop times out and only the retried band search recovers.
  task automatic run_two_disturbances();
    bit reached;
    real hit_at;
    wait_lock(20e-6, reached);
    if (!reached) begin
      fail("no lock before the first disturbance");
      return;
    end
    for (int round = 1; round <= 2; round++) begin
      pause(3e-6);
      if (dut.retried) fail($sformatf("disturbance %0d: retried still set after 3 us in lock", round));
      hit_at = now_s();
      vco_silent = 1;
      pause(12e-6);
      vco_silent = 0;
      pause(0.1e-6);
      wait_lock(40e-6, reached);
      if (!reached) begin
        fail($sformatf("disturbance %0d: no relock within 40 us (state %0d, cal_fail %0b)", round, dut.state, cal_fail));
        return;
      end
      $display("  %s: disturbance %0d relocked %.3f us after it began, retried %0b", case_name, round,
               (locked_at - hit_at) * 1e6, dut.retried);
      if (!(state_entered_at[BAND_SEARCH] > hit_at)) fail($sformatf("disturbance %0d: recovered without the retried band search", round));
      check_lock($sformatf("after disturbance %0d", round));
    end
  endtask

  task automatic run_ref_stop(input logic [3:0] where, input real after_s);
    bit reached;
    real returned_at;
    wait_state(where, 20e-6, reached);
    if (!reached) begin
      fail($sformatf("state %0d never reached", where));
      return;
    end
    pause(after_s);
    if (dut.state != where) fail($sformatf("left state %0d before the stop", where));
    stop_reference(REF_STOP_S, returned_at);
    wait_lock(20e-6 - (now_s() - returned_at), reached);
    if (!reached) begin
      fail($sformatf("no lock within 20 us of the reference's return (state %0d)", dut.state));
      return;
    end
    $display("  %s: locked %.3f us after the reference returned", case_name, (locked_at - returned_at) * 1e6);
    check_lock("after the stop");
  endtask

  task automatic run_silent_vco();
    bit reached;
    real started;
    wait_state(BAND_SEARCH, 10e-6, reached);
    if (!reached) begin
      fail("band search never started");
      return;
    end
    started = now_s();
    wait_state(CAL_FAIL, 3e-6, reached);
    if (!reached) fail($sformatf("no CAL_FAIL within 3 us of band search (state %0d)", dut.state));
    else $display("  %s: CAL_FAIL %.3f us after band search started", case_name, (now_s() - started) * 1e6);
    pause(1e-6);
    if (!cal_fail) fail("cal_fail flag not set");
    if (en_div) fail("en_div high with no oscillation");
    if (state_entered_at[FLL_ACQ] >= 0.0 || state_entered_at[LOCKED] >= 0.0) fail("a loop state was entered with no VCO");
  endtask

  task automatic run_silent_in_search();
    bit reached;
    real stopped_at;
    wait_state(BAND_SEARCH, 10e-6, reached);
    if (!reached) begin
      fail("band search never started");
      return;
    end
    pause(0.5e-6);
    vco_silent = 1;
    stopped_at = now_s();
    wait_state(CAL_FAIL, 20e-6, reached);
    if (!reached) begin
      fail($sformatf("no CAL_FAIL within 20 us of the VCO stopping (state %0d)", dut.state));
      return;
    end
    $display("  %s: CAL_FAIL %.3f us after the VCO stopped", case_name, (now_s() - stopped_at) * 1e6);
    if (div_free_hz == 0.0 && dut.last_count != 8'd0) fail($sformatf("unanswered windows read %0d, not zero", dut.last_count));
    if (state_entered_at[FLL_ACQ] >= 0.0) fail("the loop ran with no VCO");
  endtask

  task automatic run_no_lock();
    bit reached;
    wait_state(CAL_FAIL, 45e-6, reached);
    if (!reached) begin
      fail($sformatf("no CAL_FAIL within 45 us with a VCO that cannot be tuned to the target (state %0d)", dut.state));
      return;
    end
    if (!dut.retried) fail("CAL_FAIL without a second band search");
    if (first_locked_at >= 0.0) fail("locked with the target out of the tuning range");
    $display("  %s: CAL_FAIL at %.3f us after two acquisition timeouts", case_name, now_s() * 1e6);
  endtask

  task automatic run_band_tie();
    bit reached;
    wait_state(AMP_TRIM, 20e-6, reached);
    if (!reached) begin
      fail($sformatf("band search did not finish (state %0d)", dut.state));
      return;
    end
    if (band != 4'd6 && band != 4'd7) fail($sformatf("band search chose band %0d, not 6 or 7", band));
    else $display("  %s: band search chose band %0d", case_name, band);
    run_cold_start();
  endtask

  task automatic run_out_of_range();
    bit reached;
    wait_state(CAL_FAIL, 20e-6, reached);
    if (!reached) fail($sformatf("no CAL_FAIL with the target outside every band (state %0d)", dut.state));
    if (state_entered_at[FLL_ACQ] >= 0.0 || first_locked_at >= 0.0) fail("the loop ran with no band in range");
    pause(1e-6);
    if (!cal_fail || en_fll || en_ss || en_out || en_div) fail("outputs not parked after CAL_FAIL");
  endtask

  task automatic run_band_step();
    bit reached;
    real stepped_at;
    wait_lock(20e-6, reached);
    if (!reached) begin
      fail("no lock before the band step");
      return;
    end
    pause(2e-6);
    stepped_at = now_s();
    for (int code = 0; code < 16; code++) band_hz[code] += 2.0 * 63.3e6;
    pause(0.1e-6);
    while (dut.state == LOCKED && now_s() < stepped_at + 5e-6) #1000;
    if (dut.state == LOCKED) begin
      fail("still LOCKED 5 us after a two-code band step");
      return;
    end
    $display("  %s: left LOCKED %.3f us after the step", case_name, (now_s() - stepped_at) * 1e6);
    wait_lock(20e-6, reached);
    if (!reached) begin
      fail($sformatf("no relock within 20 us of the band step (state %0d)", dut.state));
      return;
    end
    $display("  %s: relocked %.3f us after the step", case_name, (now_s() - stepped_at) * 1e6);
    check_lock("after the step");
  endtask

  task automatic run_tail_shift();
    bit reached;
    logic [3:0] searched;
    wait_state(AMP_TRIM, 20e-6, reached);
    searched = band;
    // Seven trim trials, the restart and four re-check windows take up to 7.4 us
    wait_state(FLL_ACQ, 8e-6, reached);
    if (!reached) begin
      fail($sformatf("trim and re-check did not finish (state %0d)", dut.state));
      return;
    end
    $display("  %s: band %0d after search, %0d after re-check, tail %0d", case_name, searched, band, tail);
    if (band == searched) fail("the re-check did not move the band");
    run_cold_start();
  endtask

  real ctl_rise_at = 0.0, wd_rise_at = 0.0, wd_period = 0.0;
  always @(posedge clk_ctl) ctl_rise_at = now_s();
  always @(posedge clk_wd) begin
    wd_period = now_s() - wd_rise_at;
    wd_rise_at = now_s();
  end

  // Stop the reference just after the edge that flips the watchdog's toggle, with the next
  // clk_wd edge 20 ps later, inside the synchroniser's aperture. A late resolution then gives
  // the longest flag delay. Six stops, at the lowest band-search frequency.
  task automatic run_ref_stop_aligned();
    bit reached;
    logic toggle_was;
    real returned_at, flip_at, target, next_wd, shift;
    wait_state(BAND_SEARCH, 20e-6, reached);
    if (!reached) begin
      fail("band search never started");
      return;
    end
    for (int stop = 0; stop < 6; stop++) begin
      pause(0.3e-6);
      if (dut.state != BAND_SEARCH) fail($sformatf("stop %0d: not in band search (state %0d)", stop, dut.state));

      // Find a toggle flip, then aim clk_wd at the flip 200 ns later
      do begin
        toggle_was = dut.watchdog.ref_divider[1];
        @(posedge clk_ctl);
        flip_at = now_s();
        #1;
      end while (dut.watchdog.ref_divider[1] == toggle_was);
      target = flip_at + 200e-9;
      next_wd = wd_rise_at + $ceil((target - wd_rise_at) / wd_period) * wd_period;
      shift = target + 20e-12 - next_wd;
      while (shift < 0.0) shift += wd_period;
      for (int part = 0; part < 10; part++) begin
        wd_skew_s += shift / 10.0;
        #10000;
      end

      while (now_s() < target - 2e-9) #100;
      @(posedge clk_ctl);
      stop_reference(0.3e-6, returned_at);
    end
    wait_lock(20e-6, reached);
    if (!reached) begin
      fail($sformatf("no lock within 20 us of the last stop (state %0d)", dut.state));
      return;
    end
    check_lock("after six stops");
  endtask

  task automatic run_skew_sweep();
    bit reached;
    real offset, shift, rate, finish, period;
    wait_lock(20e-6, reached);
    if (!reached) begin
      fail("no lock before the sweep");
      return;
    end
    pause(1e-6);
    period = 2.0 / ref_hz;
    offset = wd_rise_at - ctl_rise_at;
    while (offset < 0.0) offset += period;
    while (offset >= period) offset -= period;
    shift = period - 0.3e-9 - offset;
    if (shift < 0.0) shift += period;
    $display("  %s: clk_wd %.3f ns after clk_ctl, moved %.3f ns to -0.3 ns, then to +0.3 ns", case_name,
             offset * 1e9, shift * 1e9);
    count_low = 255;
    count_high = 0;
    watch_counts = 1'b1;

    // Move to -0.3 ns at 2 ns/us, then through zero at 0.05 ns/us
    rate = 2e-3;
    finish = now_s() + shift / rate;
    while (now_s() < finish) begin
      #10000;
      wd_skew_s += rate * 10e-9;
      if (dut.state != LOCKED) break;
    end
    rate = 0.05e-3;
    finish = now_s() + 0.6e-9 / rate;
    while (now_s() < finish && dut.state == LOCKED) begin
      #10000;
      wd_skew_s += rate * 10e-9;
    end
    watch_counts = 1'b0;
    if (dut.state != LOCKED) fail($sformatf("lost lock at clk_wd skew %.3f ns from the start", wd_skew_s * 1e9));
    $display("  %s: window counts %0d to %0d over the sweep", case_name, count_low, count_high);
  endtask

  task automatic run_registers();
    bit reached;
    logic [7:0] value, codes;
    // Reset values
    pause(0.2e-6);
    expect_register(4'd0, 8'h01, 8'hff);
    expect_register(4'd1, 8'h08, 8'hff);
    expect_register(4'd2, 8'h04, 8'hff);
    expect_register(4'd6, 8'h41, 8'hff);
    expect_register(4'd15, 8'h00, 8'hff);

    // Writes and read-back, unused bits read zero
    write_register(4'd1, 8'hf5);
    expect_register(4'd1, 8'h05, 8'hff);
    write_register(4'd2, 8'hfb);
    expect_register(4'd2, 8'h03, 8'hff);
    write_register(4'd6, 8'h52);
    expect_register(4'd6, 8'h52, 8'hff);
    write_register(4'd6, 8'h41);
    write_register(4'd3, 8'hff);
    read_register(4'd3, value);
    if (value[4] || value[5]) fail($sformatf("status changed by a write: %02h", value));

    // Status, codes and count in lock
    wait_lock(20e-6, reached);
    if (!reached) begin
      fail("no lock in the register case");
      return;
    end
    pause(1.5e-6);
    expect_register(4'd3, {4'b0001, LOCKED}, 8'h3f);
    read_register(4'd4, codes);
    if (codes != {1'b1, tail, band}) fail($sformatf("codes register %02h against band %0d tail %0d", codes, band, tail));
    read_register(4'd5, value);
    if (value < 8'd127 || value > 8'd129) fail($sformatf("count register reads %0d in lock", value));

    // Forced codes from a restart
    write_register(4'd1, {4'd0, codes[3:0]});
    write_register(4'd2, {5'd0, codes[6:4]});
    write_register(4'd0, 8'h07);
    pause(0.1e-6);
    if (locked || en_out) fail("lock or gate still set after a restart");
    wait_state(FLL_ACQ, 10e-6, reached);
    if (!reached || state_entered_at[BAND_SEARCH] > state_entered_at[RESET]) fail("forced start did not skip calibration");
    if ({tail, band} != codes[6:0]) fail($sformatf("forced codes not applied: band %0d tail %0d", band, tail));
    wait_lock(10e-6, reached);
    if (!reached) fail("no lock with forced codes");

    // Stop
    write_register(4'd0, 8'h00);
    pause(0.1e-6);
    if (en || en_div || en_fll || en_ss || en_out || preset || locked) fail("outputs still on with run cleared");
    expect_register(4'd3, {4'd0, RESET}, 8'hff);
  endtask

  // Run one case
  initial begin
    bit bad_parameters;
    set_defaults();
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("logic_tb: no +case=NAME given");
      $fatal(1, "no case");
    end
    if (!$value$plusargs("scenario=%s", scenario)) scenario = case_name;

    // A scenario ending in _high stops the reference high
    if (scenario.len() > 5 && scenario.substr(scenario.len() - 5, scenario.len() - 1) == "_high") begin
      stop_high = 1'b1;
      scenario = scenario.substr(0, scenario.len() - 6);
    end
    read_plusargs();
    configure_case();
    bad_parameters = check_ranges() != 0;
    target_hz = 30.0 * ref_hz;
    ref_period_s = 1.0 / ref_hz;
    configured = 1'b1;
    if (bad_parameters) begin
      fail("parameters out of range");
      $display("sim_us = %.3f", now_s() * 1e6);
      $finish;
    end

    // Supply ramp, then the power-on reset releases; the reset stop case releases it itself
    if (scenario != "ref_stop_reset") begin
      pause(SUPPLY_RAMP_S);
      rst_n = 1'b1;
    end

    case (scenario)
      "cold_start", "late_vco": run_cold_start();
      "ref_stop_search": run_ref_stop(BAND_SEARCH, 0.3e-6);
      "ref_stop_trim": run_ref_stop(AMP_TRIM, 0.05e-6);
      "ref_stop_fll": run_ref_stop(FLL_ACQ, 0.1e-6);
      "ref_stop_locked": run_ref_stop(LOCKED, 1e-6);
      "ref_stop_reset": run_ref_stop_reset();
      "ref_stop_ldo_wait": run_ref_stop_ldo_wait();
      "ref_stop_check": run_ref_stop_at(BAND_CHECK, 0.3e-6);
      "ref_stop_handover": run_ref_stop_at(HANDOVER, 0.0);
      "ref_stop_lock_wait": run_ref_stop_at(LOCK_WAIT, 0.3e-6);
      "ref_stop_cal_fail": run_ref_stop_cal_fail();
      "ref_stop_hold": run_ref_stop_hold();
      "ref_stop_recheck_2": run_ref_stop_recheck(2, 0.3e-6);
      "ref_stop_recheck_4": run_ref_stop_recheck(4, 0.3e-6);
      "ref_stop_recheck_4_late": run_ref_stop_recheck(4, 1.6e-6);
      "two_disturbances": run_two_disturbances();
      "dead_tail": run_cold_start();
      "ref_stop_aligned": run_ref_stop_aligned();
      "silent_vco", "silent_vco_free": run_silent_vco();
      "silent_in_search", "silent_in_search_free": run_silent_in_search();
      "no_lock": run_no_lock();
      "band_tie": run_band_tie();
      "out_of_range": run_out_of_range();
      "band_step_locked": run_band_step();
      "tail_shift": run_tail_shift();
      "skew_sweep": run_skew_sweep();
      "registers": run_registers();
      default: fail("unknown case");
    endcase

    if (en_out_outside != 0) fail($sformatf("en_out high outside LOCKED at %0d clk_ctl edges", en_out_outside));
    if (en_div_early != 0) fail("en_div rose before amp_ok was ever seen");
    if (pulses_cut != 0) fail($sformatf("the handover disabled the helper pump during %0d PFD pulses", pulses_cut));
    if (en_out_late != 0) fail($sformatf("%0d exits from LOCKED with en_out still high", en_out_late));
    if (failures == 0) $display("case %s: pass", case_name);
    $display("sim_us = %.3f", now_s() * 1e6);
    $finish;
  end

endmodule
