// reset_tb: every output of cieda_ctrl is known (no x or z) after reset, in one mode (+mode=N)
//
// Run once a mode, each run from time 0 (benches/reset.py runs all four). The inputs hold
// their reset values throughout: the analog-side status low, ref_ok high (reference present),
// the configuration at the register bank's reset values but for cfg_mode. The bench
//   1. asserts rst_n between clock edges and checks the outputs before the next edge (the
//      reset is asynchronous), then on each of ResetHoldCycles cycles in reset;
//   2. releases rst_n and checks on each of RunCycles cycles (through RESET, COARSE and FINE
//      to wherever the sequence goes with those inputs);
//   3. drops ref_ok between edges (the sequencer's asynchronous reset) and repeats 1 and 2
//      (in hold mode the sequencer has entered FINE by then, so this restart is an auto search:
//      the design review R17).
// It prints "unknown <output> at <time> (<phase>)" for each unknown output bit it finds, then
// "reset_tb mode=N unknown_bits=K" (K: output bits found unknown at least once) and
// "reset_tb done".

`timescale 1ps / 1ps

module reset_tb;

  localparam int unsigned PeriodPs        = 3334;  // clk_l at 300 MHz (fref 1.2 GHz / 4)
  localparam int unsigned ResetHoldCycles = 4;
  localparam int unsigned RunCycles       = 300;   // past the FINE watchdog (250 cycles) into FAIL
  localparam int unsigned Outputs         = 15;

  logic       clk_l = 1'b0;
  logic       rst_n = 1'b1;
  logic       ref_ok = 1'b1;
  logic       early = 1'b0, win_ok = 1'b0, vhi = 1'b0, vlo = 1'b0, vih = 1'b0, vil = 1'b0;
  logic [1:0] cfg_mode;
  logic [2:0] cfg_band = 3'd3;
  logic [1:0] cfg_icp = 2'd1;
  logic [5:0] cfg_lockcnt = 6'd32;

  logic       vctl_rst, coarse_en, fine_en, arm, locked, lol, cal_fail;
  logic [2:0] band, state;
  logic [1:0] icp;

  cieda_ctrl u_dut (
    .clk_l, .rst_n, .ref_ok, .early, .win_ok, .vhi, .vlo, .vih, .vil,
    .cfg_mode, .cfg_band, .cfg_icp, .cfg_lockcnt,
    .vctl_rst, .coarse_en, .fine_en, .arm, .band, .icp, .locked, .lol, .cal_fail, .state
  );

  always #(PeriodPs / 2) clk_l = ~clk_l;

  // output bits, in the order of names[]
  logic [Outputs-1:0] outs;
  assign outs = {vctl_rst, coarse_en, fine_en, arm, band, icp, locked, lol, cal_fail, state};

  string names [Outputs] = '{"vctl_rst", "coarse_en", "fine_en", "arm", "band[2]", "band[1]",
                             "band[0]", "icp[1]", "icp[0]", "locked", "lol", "cal_fail",
                             "state[2]", "state[1]", "state[0]"};

  logic [Outputs-1:0] seen_unknown = '0;

  task automatic check(input string phase);
    for (int k = 0; k < Outputs; k++) begin
      if (outs[Outputs-1-k] !== 1'b0 && outs[Outputs-1-k] !== 1'b1) begin
        if (!seen_unknown[k]) $display("unknown %s at %0t ps (%s)", names[k], $time, phase);
        seen_unknown[k] = 1'b1;
      end
    end
  endtask

  task automatic run_after(input string phase);
    for (int c = 0; c < RunCycles; c++) begin
      @(negedge clk_l);
      check(phase);
    end
  endtask

  int mode;

  initial begin
    if (!$value$plusargs("mode=%d", mode) || mode < 0 || mode > 3) begin
      $display("reset_tb: error: give +mode=0..3");
      $finish;
    end
    cfg_mode = mode[1:0];

    // 1, 2: rst_n
    @(posedge clk_l);
    #(PeriodPs / 4) rst_n = 1'b0;
    #(PeriodPs / 8) check("rst_n asserted, before a clock edge");
    repeat (ResetHoldCycles) begin
      @(negedge clk_l);
      check("rst_n held");
    end
    rst_n = 1'b1;
    run_after("after rst_n");

    // 3: ref_ok
    @(posedge clk_l);
    #(PeriodPs / 4) ref_ok = 1'b0;
    #(PeriodPs / 8) check("ref_ok low, before a clock edge");
    repeat (ResetHoldCycles) begin
      @(negedge clk_l);
      check("ref_ok held low");
    end
    ref_ok = 1'b1;
    run_after("after ref_ok");

    $display("reset_tb mode=%0d unknown_bits=%0d", mode, $countones(seen_unknown));
    $display("reset_tb done");
    $finish;
  end

endmodule
