// mimlock logic reset test

`timescale 1ns/1ps

module reset_tb;

  logic rst_n = 1'b1, clk_ctl = 1'b0, clk_wd = 1'b0, cnt = 1'b0;
  logic ldo_ok = 1'b0, amp_ok = 1'b0, near_flag = 1'b0;
  logic reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd3;
  logic [7:0] reg_wdata = 8'd0, reg_rdata;
  logic [3:0] band;
  logic [2:0] tail;
  logic en, preset, en_fll, en_ss, en_out, en_div, locked, cal_fail;
  bit wd_running = 1'b0, checking = 1'b0;

  mimlock_logic dut (
    .rst_n, .clk_ctl, .clk_wd, .cnt, .ldo_ok, .amp_ok, .near(near_flag), .reg_we, .reg_addr,
    .reg_wdata, .reg_rdata, .band, .tail, .en, .preset, .en_fll, .en_ss, .en_out, .en_div,
    .locked, .cal_fail
  );

  // Clocks: clk_ctl always, clk_wd and cnt only while the VCO runs
  always #5 clk_ctl = ~clk_ctl;
  always #5.02 if (wd_running) clk_wd = ~clk_wd;
  always @(posedge clk_wd) cnt <= #0.1 ~cnt;

  // Count every output bit seen unknown after reset, once
  logic [31:0] outputs, unknown_seen = '0;
  assign outputs = {reg_rdata, band, tail, en, preset, en_fll, en_ss, en_out, en_div, locked, cal_fail};
  int x_outputs;

  always @(outputs or posedge clk_ctl or negedge clk_ctl)
    if (checking)
      for (int index = 0; index < 26; index++)
        if ($isunknown(outputs[index]) && !unknown_seen[index]) begin
          unknown_seen[index] = 1'b1;
          $display("reset_tb: output bit %0d unknown at %0t", index, $time);
        end

  task automatic report_state(input string label);
    $display("reset_tb: %s: state %0d, cal_fail %b, en %b, en_fll %b, en_ss %b, en_out %b", label, dut.state,
             cal_fail, en, en_fll, en_ss, en_out);
  endtask

  initial begin
    // Reset with the VCO silent: the clk_wd domain never leaves reset
    #1 rst_n = 1'b0;
    #1 checking = 1'b1;
    #100 rst_n = 1'b1;
    #500 ldo_ok = 1'b1;
    #4000 report_state("silent VCO");
    if (!cal_fail) $display("reset_tb: no CAL_FAIL with a silent VCO");

    // Reset again in the middle of a run, with the VCO running
    wd_running = 1'b1;
    amp_ok = 1'b1;
    #20 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    #30000 report_state("running VCO, no near");

    // Reset while registers are being written
    reg_we = 1'b1;
    reg_addr = 4'd0;
    reg_wdata = 8'h03;
    #3 rst_n = 1'b0;
    #50 reg_we = 1'b0;
    reg_addr = 4'd1;
    rst_n = 1'b1;
    #2000 report_state("after a reset during a write");

    x_outputs = 0;
    for (int index = 0; index < 26; index++) x_outputs += unknown_seen[index];
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
