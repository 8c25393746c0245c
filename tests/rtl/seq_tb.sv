// seq_tb: directed cases of cieda_ctrl's sequence against a crude behavioural stand-in of the loop
//
// Not the logic bench (that one closes the loops around the model of the analog blocks): this
// stand-in only lets the designer of cieda_ctrl see each rule act. Per logic cycle it moves
// vctl as the blocks would: precharge to vdd while vctl_rst; coarse DN pulses (one a reference
// cycle, four a logic cycle) while coarse_en and early and not vlo; in FINE a first-order step
// toward the fine lock point (8d = T), held at the floor (the pump's DN legs are cut while vlo).
// Line: 8d = D0 x K^band x (1 + A x (Vhi - vctl)); early when 4d < duty x T; win_ok when
// |8d - T| < T/9 and no harmonic (8d < 1.5 T). Windows: outer [Vlo, Vhi], accept [Vlo + M, Vhi - M].
// Cases: hold entry, lock, loss of lock and reference loss; restarts after a hold-mode run
// (a reference step 0.6 to 1.2 GHz and a reference stop that leaves vctl on the floor) are
// auto searches with precharge until rst_n, which brings hold mode back (the design review
// R17); auto searches at 0.6, 0.9 and 1.2 GHz with 40, 50 and 60 % duty; a band rejected in
// COARSE taken back by FINE; references out of range both ways (FAIL); manual band right and
// wrong.
// Prints "seq_tb case <name>: pass|FAIL ..." a case, then "seq_tb failures=N cases=M".

`timescale 1ps / 1ps

module seq_tb;

  // stand-in of the loop (volts, ps)
  localparam real Vdd     = 0.7;
  localparam real Vhi     = 0.60;    // outer window, upper edge
  localparam real Vlo     = 0.30;    // outer window, lower edge
  localparam real M       = 0.04;    // accept margin
  localparam real D0      = 700.0;   // 8d of band 0 at Vhi, ps
  localparam real A       = 1.667;   // 8d grows 50 % from Vhi to Vlo
  localparam real CoarseV = 0.015;   // vctl step of four coarse DN pulses
  localparam real FineG   = 0.5;     // fraction of the error FINE removes in a logic cycle

  localparam int unsigned MaxCycles = 2000;

  logic       clk_l = 1'b0, rst_n = 1'b1, ref_ok = 1'b1, clk_run = 1'b1;
  logic       early, win_ok, vhi, vlo, vih, vil;
  logic [1:0] cfg_mode = 2'd0;
  logic [2:0] cfg_band = 3'd3;
  logic [1:0] cfg_icp = 2'd1;
  logic [5:0] cfg_lockcnt = 6'd8;
  logic       vctl_rst, coarse_en, fine_en, arm, locked, lol, cal_fail;
  logic [2:0] band, state;
  logic [1:0] icp;

  cieda_ctrl u_dut (
    .clk_l, .rst_n, .ref_ok, .early, .win_ok, .vhi, .vlo, .vih, .vil,
    .cfg_mode, .cfg_band, .cfg_icp, .cfg_lockcnt,
    .vctl_rst, .coarse_en, .fine_en, .arm, .band, .icp, .locked, .lol, .cal_fail, .state
  );

  real t_ref = 1111.0;   // reference period, ps
  real duty  = 0.5;
  real k     = 1.12;     // delay ratio of adjacent bands
  real vctl  = Vdd;
  logic force_bad = 1'b0;
  int   period = 3334;   // clk_l period = 4 reference periods (rounded), ps

  always begin
    #(period / 2) if (clk_run) clk_l = ~clk_l;
  end

  function automatic real line8d(input int b, input real v);
    return D0 * (k ** b) * (1.0 + A * (Vhi - v));
  endfunction

  function automatic real vstar(input int b);
    return Vhi - (t_ref / (D0 * (k ** b)) - 1.0) / A;
  endfunction

  always_comb begin
    early  = (line8d(band, vctl) / 2.0) < duty * t_ref;
    win_ok = !force_bad && ((line8d(band, vctl) - t_ref) < t_ref / 9.0)
             && ((t_ref - line8d(band, vctl)) < t_ref / 9.0);
    vhi    = vctl > Vhi;
    vlo    = vctl < Vlo;
    vih    = vctl > Vhi - M;
    vil    = vctl < Vlo + M;
  end

  always @(posedge clk_l) begin
    #500;
    if (vctl_rst) vctl = Vdd;
    else if (coarse_en) begin
      if (early && !vlo) vctl = vctl - CoarseV;
    end else if (fine_en) begin
      vctl = vctl + FineG * (vstar(band) - vctl);
      if (vctl < Vlo - 0.005) vctl = Vlo - 0.005;  // DN legs cut at the floor
      if (vctl > Vdd) vctl = Vdd;
    end
  end

  // invariants seen from outside
  int failures = 0, cases = 0;
  logic saw_coarse = 1'b0, saw_rst = 1'b0;
  always @(negedge clk_l) begin
    if (coarse_en) saw_coarse = 1'b1;
    if (vctl_rst) saw_rst = 1'b1;
    if (arm && !(state == 3'd2 || state == 3'd3)) begin
      $display("seq_tb: arm high in state %0d at %0t", state, $time);
      failures++;
    end
  end

  // +trace prints every change of state or band
  always @(state or band) begin
    if ($test$plusargs("trace"))
      $display("seq_tb: %0t ps state %0d band %0d vctl %.3f early %b vhi %b vlo %b vih %b vil %b win_ok %b",
               $time, state, band, vctl, early, vhi, vlo, vih, vil, win_ok);
  end

  task automatic reset_dut();
    rst_n = 1'b0;
    repeat (2) @(negedge clk_l);
    rst_n = 1'b1;
  endtask

  // run until LOCKED or FAIL (or MaxCycles); return the cycles taken
  task automatic run_to_end(output int cycles);
    cycles = 0;
    while (cycles < MaxCycles && state != 3'd3 && state != 3'd4) begin
      @(negedge clk_l);
      cycles++;
    end
  endtask

  task automatic expect_end(input string name, input logic [2:0] want_state, input int want_band);
    int cycles;
    saw_coarse = 1'b0;
    run_to_end(cycles);
    cases++;
    if (state == want_state && (want_band < 0 || band == want_band[2:0])
        && (want_state != 3'd3 || (!vih && !vil) || u_dut.asis_q)
        && (want_state != 3'd4 || (cal_fail && !arm))) begin
      $display("seq_tb case %s: pass (state %0d band %0d vctl %.3f after %0d cycles)", name, state, band, vctl, cycles);
    end else begin
      $display("seq_tb case %s: FAIL (state %0d band %0d vctl %.3f after %0d cycles; wanted state %0d band %0d)",
               name, state, band, vctl, cycles, want_state, want_band);
      failures++;
    end
  endtask

  task automatic check(input string name, input logic ok);
    cases++;
    if (ok) $display("seq_tb case %s: pass", name);
    else begin
      $display("seq_tb case %s: FAIL", name);
      failures++;
    end
  endtask

  // the logic's pump code for a band outside hold mode
  function automatic logic [1:0] table_icp(input logic [2:0] b);
    return u_dut.IcpByBand[2 * b +: 2];
  endfunction

  // after rst_n in hold mode: RESET without precharge, FINE at once with cfg_band and cfg_icp,
  // then lock with no COARSE
  task automatic expect_hold_start(input string name);
    int n, rst_cycles;
    logic entry_ok;
    saw_coarse = 1'b0;
    n = 0;
    rst_cycles = 0;
    while (state == 3'd0 && n < 50) begin
      @(posedge clk_l);
      #1 n++;
      if (vctl_rst) rst_cycles++;
    end
    entry_ok = state == 3'd2 && fine_en && arm && band == cfg_band && icp == cfg_icp;
    n = 0;
    while (!locked && n < 200) begin
      @(negedge clk_l);
      n++;
    end
    cases++;
    if (rst_cycles == 0 && entry_ok && locked && !saw_coarse && !lol) begin
      $display("seq_tb case %s: pass (band %0d icp %0d vctl %.3f)", name, band, icp, vctl);
    end else begin
      $display("seq_tb case %s: FAIL (precharged cycles %0d, FINE entry %b, locked %b, COARSE %b, lol %b)",
               name, rst_cycles, entry_ok, locked, saw_coarse, lol);
      failures++;
    end
  endtask

  // after a restart out of a hold-mode run: an auto search (precharge, COARSE, the table's pump
  // code) that locks inside the accept window (or in a band accepted as it stands), with lol
  // sticky; from_band >= 0: the search must leave that band. saw_rst and saw_coarse are cleared
  // by the caller before the restart's cause
  task automatic expect_search_restart(input string name, input int from_band);
    int n;
    n = 0;
    while (!locked && state != 3'd4 && n < 400) begin
      @(negedge clk_l);
      n++;
    end
    cases++;
    if (locked && lol && saw_rst && saw_coarse && icp == table_icp(band)
        && ((!vih && !vil) || u_dut.asis_q) && (from_band < 0 || band != from_band[2:0])) begin
      $display("seq_tb case %s: pass (band %0d icp %0d vctl %.3f after %0d cycles)", name, band, icp, vctl, n);
    end else begin
      $display("seq_tb case %s: FAIL (state %0d band %0d icp %0d locked %b lol %b precharge %b COARSE %b after %0d cycles)",
               name, state, band, icp, locked, lol, saw_rst, saw_coarse, n);
      failures++;
    end
  endtask

  task automatic setup(input logic [1:0] mode, input logic [2:0] b, input real t, input real d, input real kk);
    cfg_mode = mode;
    cfg_band = b;
    t_ref    = t;
    duty     = d;
    k        = kk;
    period   = $rtoi(4.0 * t);
    reset_dut();
  endtask

  initial begin
    int n, cyc;

    // ---- hold mode: a short RESET with no precharge (warm start from the present vctl), then
    //      FINE with arm at once, lock after cfg_lockcnt ----
    cfg_icp = 2'd2;
    cfg_lockcnt = 6'd4;
    setup(2'd2, 3'd2, 1111.0, 0.5, 1.12);
    n = 0;
    cyc = 0;
    while (state == 3'd0 && n < 50) begin
      @(posedge clk_l);
      #1 n++;
      if (vctl_rst) cyc++;
    end
    check("hold: RESET of 2 or more cycles with no precharge", n >= 2 && n < 50 && cyc == 0);
    check("hold: fine_en and arm rise as RESET ends", fine_en && arm && !coarse_en && !vctl_rst);
    check("hold: band and pump code from the registers", band == 3'd2 && icp == 2'd2);
    n = 0;
    while (!locked && n < 100) begin
      @(posedge clk_l);
      #1 n++;
    end
    $display("seq_tb: hold locked %0d cycles after FINE entry", n);
    check("hold: locked, no COARSE", locked && !saw_coarse);

    // ---- loss of lock: three bad cycles are not enough, four are ----
    @(negedge clk_l) force_bad = 1'b1;
    repeat (3) @(negedge clk_l);
    force_bad = 1'b0;
    repeat (3) @(negedge clk_l);
    check("loss: three bad cycles keep lock", locked && !lol);
    saw_rst = 1'b0;
    saw_coarse = 1'b0;
    force_bad = 1'b1;
    n = 0;
    while (!lol && n < 12) begin
      @(negedge clk_l);
      n++;
    end
    check("loss: four bad cycles set lol and restart", lol && !locked && !arm && state == 3'd0);
    repeat (4) @(negedge clk_l);
    force_bad = 1'b0;
    n = 0;
    while (!locked && n < 200) begin
      @(negedge clk_l);
      n++;
    end
    check("loss: relock with lol sticky", locked && lol);
    check("loss in hold mode: the restart precharged, ran COARSE, took the table's code (R17)",
          saw_rst && saw_coarse && icp == table_icp(band));

    // ---- reference loss while locked: lol and RESET at once, with the clock stopped ----
    reset_dut();
    n = 0;
    while (!locked && n < 200) begin
      @(negedge clk_l);
      n++;
    end
    check("ref: locked again after rst_n, lol clear", locked && !lol);
    @(posedge clk_l);
    #200 clk_run = 1'b0;
    ref_ok = 1'b0;
    #100;
    check("ref: lol, RESET, arm low at once with no clock", lol && !locked && state == 3'd0 && !arm && !fine_en);
    #5000 ref_ok = 1'b1;
    clk_run = 1'b1;
    n = 0;
    while (!locked && n < 200) begin
      @(negedge clk_l);
      n++;
    end
    check("ref: relock after the reference returns, lol sticky", locked && lol);

    // ---- restarts after a hold-mode run are auto searches until rst_n (the design review R17) ----
    // hold mode locked at 0.6 GHz in band 6; rst_n has cleared the memory of the run above.
    // A lock count of 8 lets the stand-in's FINE settle before LOCKED, as in the auto cases.
    cfg_icp = 2'd2;
    cfg_lockcnt = 6'd8;
    setup(2'd2, 3'd6, 1666.7, 0.5, 1.12);
    expect_hold_start("hold after rst_n: no precharge, FINE in cfg_band, locked");
    // (a) the reference steps to 1.2 GHz: no lock point in band 6 (8d stays near 2T at vdd);
    // hold mode's FINE would wait there for ever
    saw_rst = 1'b0;
    saw_coarse = 1'b0;
    @(negedge clk_l);
    t_ref = 833.3;
    period = 3333;
    n = 0;
    while (!lol && n < 20) begin
      @(negedge clk_l);
      n++;
    end
    check("hold, reference step 0.6 to 1.2 GHz: lol, RESET precharges from its first cycle",
          lol && state == 3'd0 && vctl_rst && !arm);
    expect_search_restart("hold, reference step 0.6 to 1.2 GHz: COARSE, search leaves band 6, locks", 6);
    // a second loss of lock, after the auto run: still a search
    saw_rst = 1'b0;
    saw_coarse = 1'b0;
    force_bad = 1'b1;
    repeat (8) @(negedge clk_l);
    force_bad = 1'b0;
    expect_search_restart("hold, second loss of lock: a search again", -1);
    // (c) rst_n: hold mode again
    setup(2'd2, 3'd6, 1666.7, 0.5, 1.12);
    expect_hold_start("rst_n after a hold restart: hold mode again, no precharge");
    // (b) ref_ok low while locked in hold mode; the stopped reference leaves DN set, which pulls
    // vctl to the floor
    saw_rst = 1'b0;
    saw_coarse = 1'b0;
    @(posedge clk_l);
    #200 clk_run = 1'b0;
    ref_ok = 1'b0;
    #2500 vctl = Vlo - 0.005;
    #2500 ref_ok = 1'b1;
    clk_run = 1'b1;
    expect_search_restart("hold, ref_ok low while locked: precharge, COARSE, locks", -1);
    // (c) rst_n after that: hold mode again
    setup(2'd2, 3'd6, 1666.7, 0.5, 1.12);
    expect_hold_start("rst_n after a ref_ok restart: hold mode again, no precharge");

    // ---- auto mode searches ----
    cfg_lockcnt = 6'd8;
    setup(2'd0, 3'd3, 1666.7, 0.5, 1.12);  expect_end("auto 0.6 GHz from band 3", 3'd3, -1);
    setup(2'd0, 3'd3, 833.3, 0.5, 1.12);   expect_end("auto 1.2 GHz from band 3 (FINE settles above, steps)", 3'd3, 0);
    setup(2'd0, 3'd3, 1111.1, 0.4, 1.12);  expect_end("auto 0.9 GHz 40 % duty", 3'd3, -1);
    setup(2'd0, 3'd3, 1111.1, 0.6, 1.12);  expect_end("auto 0.9 GHz 60 % duty", 3'd3, -1);
    setup(2'd0, 3'd3, 1111.1, 0.5, 1.12);  expect_end("auto 0.9 GHz 50 % duty", 3'd3, -1);
    setup(2'd0, 3'd7, 833.3, 0.5, 1.12);   expect_end("auto 1.2 GHz from band 7", 3'd3, -1);
    setup(2'd0, 3'd0, 1666.7, 0.5, 1.12);  expect_end("auto 0.6 GHz from band 0", 3'd3, -1);
    // band 3 is rejected in COARSE (too fast at the floor at 60 % duty); FINE in band 4 finds
    // vctl above the window and steps back to band 3, which COARSE's verdict must not block
    setup(2'd0, 3'd3, 1.27 * D0 * (1.3 ** 3), 0.6, 1.3);
    expect_end("auto: COARSE rejection does not block FINE", 3'd3, 3);
    // out of range
    setup(2'd0, 3'd3, 500.0, 0.5, 1.12);   expect_end("auto 2.0 GHz: FAIL past band 0", 3'd4, -1);
    setup(2'd0, 3'd3, 4000.0, 0.5, 1.12);  expect_end("auto 0.25 GHz: FAIL past band 7", 3'd4, -1);

    // ---- manual band ----
    setup(2'd1, 3'd2, 1111.1, 0.5, 1.12);  expect_end("manual band 2 at 0.9 GHz", 3'd3, 2);
    setup(2'd1, 3'd7, 833.3, 0.5, 1.12);   expect_end("manual band 7 at 1.2 GHz: FAIL", 3'd4, 7);

    $display("seq_tb failures=%0d cases=%0d", failures, cases);
    $finish;
  end

endmodule
