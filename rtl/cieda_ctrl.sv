// cieda_ctrl: start-up sequencer, band search, lock and loss of lock
//
// Brings the delay line to lock on the reference and keeps watch: from a reset it precharges vctl,
// lets the coarse detector pull it down to coarse lock, searches for a band whose lock point lies
// inside the accept window, hands the loop to the phase detector and raises locked once the lock
// has held. Loss of lock or a missing reference sets sticky lol and restarts the search. It runs on
// clk_l = fref / 4 from the transistor divider; every output is a flop and every analog input
// passes a two-flop synchroniser (the architecture, Sequence and band search).

`timescale 1ps / 1ps

module cieda_ctrl #(
  // counts in logic cycles
  parameter int unsigned ResetCycles         = 8,    // RESET with vctl_rst high
  parameter int unsigned HoldResetCycles     = 2,    // hold mode's RESET, no precharge
  parameter int unsigned CoarseSettleCycles  = 4,    // 2 synchroniser + 2 samples
  parameter int unsigned FineSettleCycles    = 4,    // FINE's settling before vhi, vlo
  parameter int unsigned FreshCycles         = 2,    // FINE's judgements: the synchroniser's depth
  parameter int unsigned SettleCycles        = 16,   // a search's least lock and outside counts: vctl's slew
  parameter int unsigned EndSettleCycles     = 32,   // an end band's settling, a slow slew
  parameter int unsigned LossCycles          = 4,    // bad cycles for loss of lock
  parameter int unsigned CoarseTimeoutCycles = 250,  // COARSE watchdog, at most 255
  parameter int unsigned FineTimeoutCycles   = 250,  // FINE watchdog, at most 255
  parameter int unsigned MaxRestarts         = 7,    // coarse restarts before FAIL (3 bits)
  parameter int unsigned SearchBand          = 2,    // first band: 8d at full drive under 2T, no alias of early
  parameter logic [15:0] IcpByBand           = {2'd0, 2'd0, 2'd0, 2'd0, 2'd1, 2'd1, 2'd2, 2'd3}  // codes of band 7..0, cieda.codetable
) (
  // clock and resets
  input  logic       clk_l,        // fref / 4 from the transistor divider
  input  logic       rst_n,        // system reset, active low
  input  logic       ref_ok,       // reference present; low resets the sequencer

  // analog-side status, asynchronous
  input  logic       early,        // coarse: tap 4 rises before tap 0 falls
  input  logic       win_ok,       // lock windows good, no harmonic
  input  logic       vhi,          // vctl above the control window
  input  logic       vlo,          // vctl below the control window
  input  logic       vih,          // vctl above the accept window
  input  logic       vil,          // vctl below the accept window

  // configuration registers, outside
  input  logic [1:0] cfg_mode,     // 0 auto, 1 manual, 2 hold, 3 as auto
  input  logic [2:0] cfg_band,     // band in manual and hold mode
  input  logic [1:0] cfg_icp,      // pump code in hold mode
  input  logic [5:0] cfg_lockcnt,  // good cycles before LOCKED, 0 as 1, at least 16 in a search

  // analog controls
  output logic       vctl_rst,     // vctl precharge (RESET, FAIL)
  output logic       coarse_en,    // coarse detector enabled (COARSE)
  output logic       fine_en,      // phase detector enabled (FINE, LOCKED)
  output logic       arm,          // combiners enabled (FINE, LOCKED)
  output logic [2:0] band,         // delay line band, band 0 fastest
  output logic [1:0] icp,          // pump code, Icp = (1 + code) x Iunit

  // status
  output logic       locked,       // LOCKED
  output logic       lol,          // sticky loss of lock since rst_n
  output logic       cal_fail,     // FAIL: no band found
  output logic [2:0] state         // sequencer state (state_e)
);

  // ---- States and modes ----
  typedef enum logic [2:0] {
    StReset  = 3'd0,  // vctl_rst high; the configuration sampled
    StCoarse = 3'd1,  // coarse_en: vctl down to coarse lock
    StFine   = 3'd2,  // fine_en, arm: band judged
    StLocked = 3'd3,  // fine_en, arm, locked
    StFail   = 3'd4   // cal_fail, vctl at vdd, until reset
  } state_e;

  localparam logic [1:0] ModeAuto   = 2'd0;  // search from SearchBand
  localparam logic [1:0] ModeManual = 2'd1;  // cfg_band, no search
  localparam logic [1:0] ModeHold   = 2'd2;  // warm start, cfg_band and cfg_icp (R1)

  localparam logic [1:0] CfgModeReset    = ModeAuto;  // register bank's reset values (reset test)
  localparam logic [2:0] CfgBandReset    = 3'd3;
  localparam logic [1:0] CfgIcpReset     = 2'd1;
  localparam logic [5:0] CfgLockcntReset = 6'd32;

  // ---- Reset synchronisers: assert asynchronously, release on clk_l ----
  // rst_core_n clears the sequencer (rst_n or ref_ok low); rst_stat_n the status (rst_n only)
  logic       arst_core_n;
  logic [1:0] rst_core_q, rst_stat_q;
  logic       rst_core_n, rst_stat_n;

  assign arst_core_n = rst_n & ref_ok;

  always_ff @(posedge clk_l or negedge arst_core_n) begin
    if (!arst_core_n) rst_core_q <= 2'b00;
    else              rst_core_q <= {rst_core_q[0], 1'b1};
  end

  always_ff @(posedge clk_l or negedge rst_n) begin
    if (!rst_n) rst_stat_q <= 2'b00;
    else        rst_stat_q <= {rst_stat_q[0], 1'b1};
  end

  assign rst_core_n = rst_core_q[1];
  assign rst_stat_n = rst_stat_q[1];

  // ---- Synchronisers of the analog-side inputs, and the previous sample ----
  // bit order: early, win_ok, vhi, vlo, vih, vil
  logic [5:0] meas, meas1_q, meas2_q, meas3_q;
  assign meas = {early, win_ok, vhi, vlo, vih, vil};

  always_ff @(posedge clk_l or negedge rst_core_n) begin
    if (!rst_core_n) begin
      meas1_q <= '0;
      meas2_q <= '0;
      meas3_q <= '0;
    end else begin
      meas1_q <= meas;
      meas2_q <= meas1_q;
      meas3_q <= meas2_q;
    end
  end

  // synchronised present sample, and "both of the last two samples" high or low
  // (meas3_q's win_ok bit is unused: win_ok is read one sample at a time)
  logic win_ok_s, vhi_s, vlo_s, vih_s, vil_s;
  logic early_hi2, early_lo2, vhi_hi2, vhi_lo2, vlo_hi2, vlo_lo2, vih_hi2, vih_lo2, vil_hi2, vil_lo2;
  assign {win_ok_s, vhi_s, vlo_s, vih_s, vil_s} = meas2_q[4:0];
  assign early_hi2 =  meas2_q[5] &  meas3_q[5];
  assign early_lo2 = ~meas2_q[5] & ~meas3_q[5];
  assign vhi_hi2   =  meas2_q[3] &  meas3_q[3];
  assign vhi_lo2   = ~meas2_q[3] & ~meas3_q[3];
  assign vlo_hi2   =  meas2_q[2] &  meas3_q[2];
  assign vlo_lo2   = ~meas2_q[2] & ~meas3_q[2];
  assign vih_hi2   =  meas2_q[1] &  meas3_q[1];
  assign vih_lo2   = ~meas2_q[1] & ~meas3_q[1];
  assign vil_hi2   =  meas2_q[0] &  meas3_q[0];
  assign vil_lo2   = ~meas2_q[0] & ~meas3_q[0];

  // ---- Sequencer registers ----
  state_e     state_q, state_d;
  logic [7:0] cnt_q, cnt_d;           // cycles in this state
  logic [5:0] good_q, good_d;         // good cycles: win_ok, in lock window
  logic [5:0] out_q, out_d;           // win_ok cycles outside the accept window
  logic [2:0] bad_q, bad_d;           // consecutive bad cycles while LOCKED
  logic [2:0] restarts_q, restarts_d; // coarse restarts in this search
  logic       search_q, search_d;     // search under way, band kept
  logic       inside_q, inside_d;     // vctl inside the accept window once
  logic       asis_q, asis_d;         // accepted as it stands: outer window
  logic       endw_q, endw_d;         // end band on trial: arm held
  logic [7:0] rej_q, rej_d;           // bands rejected by FINE
  logic [2:0] band_q, band_d;
  logic [1:0] mode_q, mode_d;
  logic [1:0] cicp_q, cicp_d;         // sampled cfg_icp
  logic [5:0] lockcnt_q, lockcnt_d;   // sampled cfg_lockcnt

  // registered outputs
  logic       vctl_rst_q, vctl_rst_d;
  logic       coarse_en_q, coarse_en_d;
  logic       fine_en_q, fine_en_d;
  logic       arm_q, arm_d;
  logic [1:0] icp_q, icp_d;
  logic       locked_q, locked_d;
  logic       cal_fail_q, cal_fail_d;
  logic       lol_q, lol_d;           // sequencer's loss of lock
  logic       hold_ran_q, hold_ran_d; // hold mode ran since rst_n (R17)
  logic       lost_q, lost_d;         // reference lost while locked

  // ---- Next state ----
  logic [5:0] lock_target;
  logic       fresh;                  // FINE: the sample judged was taken after its entry or last step
  logic       in_lock_win, good_now, outside_now, bad_now;
  logic       coarse_slow, coarse_fast, coarse_done;
  logic       want_faster, want_slower;
  logic       searching;              // auto mode: steps allowed

  // FINE judges on samples of the present band: cnt_q restarts at FINE's entry and at each step,
  // and the sample that win_ok_s to vil_s carry at cnt_q = c was taken at the (c - 1)th clk_l edge
  // after that, so from cnt_q = FreshCycles on it was taken in FINE with the present band. The
  // counts may still hold older samples, but no target of 1 or 2 is met on them alone; a target of
  // 3 or more is reached no earlier than cnt_q = 2 anyway.
  assign fresh       = (cnt_q >= 8'(FreshCycles));
  // A search judges a band at its lock point, not on vctl's way there: FINE starts at the coarse
  // point, 8d = 2 x duty x T, or after a step at the band before's lock point, and vctl slews to
  // the band's lock point, crossing the accept window on its way or lying outside it for a while.
  // In the model that slew held vctl above vih for 8 logic cycles from the coarse point at 45 %
  // duty, and crept to a lock point just past vih over 11 at 60 % (tt, 1.05 GHz): counts of 8 ended
  // within it, 16 outlast it at every corner, reference (0.6 to 1.2 GHz in 0.05 GHz steps) and duty
  // (40 to 60 % in 5 % steps) swept in the model. Manual and hold mode never step: there the count
  // is cfg_lockcnt's (0 as 1). From cfg_lockcnt 16 on this floor is never reached.
  assign lock_target = (searching && lockcnt_q < 6'(SettleCycles)) ? 6'(SettleCycles)
                     : (lockcnt_q == 6'd0) ? 6'd1 : lockcnt_q;
  assign in_lock_win = asis_q ? (~vhi_s & ~vlo_s) : (~vih_s & ~vil_s);
  assign good_now    = win_ok_s & in_lock_win;
  assign outside_now = win_ok_s & (vih_s | vil_s);
  assign bad_now     = ~win_ok_s | vhi_s | vlo_s;
  assign searching   = (mode_q != ModeManual) && (mode_q != ModeHold);

  // COARSE outcomes, two samples
  assign coarse_slow = early_lo2 & vhi_hi2;   // band too slow: vhi still set
  assign coarse_fast = early_hi2 & vlo_hi2;   // band too fast: vlo, early set
  assign coarse_done = early_lo2 & vhi_lo2;   // coarse lock inside the window
  logic end_band;                             // no band beyond on that side
  assign end_band    = (coarse_slow && band_q == 3'd0) || (coarse_fast && band_q == 3'd7);

  // FINE: vctl at the outer window's edge
  logic outer_high, outer_low;
  logic [7:0] edge_wait;
  assign edge_wait  = endw_q ? 8'(EndSettleCycles) : 8'(FineSettleCycles);
  assign outer_high = vhi_hi2 & (cnt_q >= edge_wait);
  assign outer_low  = vlo_hi2 & (cnt_q >= edge_wait);

  // FINE: lock point outside the accept window
  assign want_faster = (vih_hi2 & inside_q) | outer_high
                     | (vih_s & outside_now & fresh & (out_q + 6'd1 >= lock_target));
  assign want_slower = (vil_hi2 & inside_q) | outer_low
                     | (vil_s & outside_now & fresh & (out_q + 6'd1 >= lock_target));

  always_comb begin
    state_d    = state_q;
    cnt_d      = (cnt_q == 8'hff) ? cnt_q : cnt_q + 8'd1;
    good_d     = good_q;
    out_d      = out_q;
    bad_d      = bad_q;
    restarts_d = restarts_q;
    search_d   = search_q;
    inside_d   = inside_q;
    asis_d     = asis_q;
    endw_d     = endw_q;
    rej_d      = rej_q;
    band_d     = band_q;
    mode_d     = mode_q;
    cicp_d     = cicp_q;
    lockcnt_d  = lockcnt_q;
    lol_d      = lol_q;
    hold_ran_d = hold_ran_q;

    unique case (state_q)
      // RESET: precharge; configuration at a search's start
      // After a hold-mode run every restart is an auto search with precharge (R17): a hold restart
      // would start FINE again from a harmonic lock, or from the floor a stopped reference leaves.
      StReset: begin
        endw_d = 1'b0;
        if (!search_q) begin
          mode_d     = hold_ran_q ? ModeAuto : cfg_mode;
          band_d     = (mode_d == ModeAuto) ? 3'(SearchBand) : cfg_band;
          cicp_d     = cfg_icp;
          lockcnt_d  = cfg_lockcnt;
          rej_d      = '0;
          restarts_d = '0;
        end
        if (cnt_q >= 8'((mode_d == ModeHold ? HoldResetCycles : ResetCycles) - 1)) begin
          if (mode_q == ModeHold) begin
            state_d    = StFine;                       // warm start from the present vctl
            hold_ran_d = 1'b1;
          end else begin
            state_d    = StCoarse;
          end
          cnt_d    = '0;
          good_d   = '0;
          out_d    = '0;
          inside_d = 1'b0;
          asis_d   = 1'b0;
        end
      end

      // COARSE: coarse DN pulses from vdd
      // A restart steps one band faster when early falls with vhi still set, one band slower when
      // vlo sets with early still 1, and rejects no band; no decision comes from elapsed time (R5).
      StCoarse: begin
        if (cnt_q >= 8'(CoarseTimeoutCycles)) begin
          state_d = StFail;
        end else if (cnt_q >= 8'(CoarseSettleCycles)) begin
          if (searching && (coarse_slow || coarse_fast) && restarts_q >= 3'(MaxRestarts)) begin
            state_d = StFail;
          end else if (searching && (coarse_slow || coarse_fast) && !end_band) begin
            // wrong band: step, restart, reject none
            band_d     = coarse_slow ? band_q - 3'd1 : band_q + 3'd1;
            restarts_d = restarts_q + 3'd1;
            search_d   = 1'b1;
            state_d    = StReset;
            cnt_d      = '0;
          end else if (coarse_done || coarse_slow || coarse_fast) begin
            // coarse lock, or any outcome in manual mode
            // An end band goes on too, since the duty moves the coarse point off 8d = T: FINE
            // judges it at its fine lock point, arm held low until vctl leaves the outer edge.
            state_d  = StFine;
            cnt_d    = '0;
            good_d   = '0;
            out_d    = '0;
            inside_d = 1'b0;
            asis_d   = 1'b0;
            endw_d   = searching && end_band;
          end
        end
      end

      // FINE: phase detector on; lock count; band judged at the fine lock point (R6)
      // A step goes one band toward the accept window and rejects the band it leaves; a band whose
      // neighbour on that side was rejected, or that has none, is accepted as it stands. Manual and
      // hold mode never step: their band is kept as it stands wherever its lock point lies inside
      // the outer window, and manual mode fails at the outer edge.
      StFine: begin
        good_d   = good_now ? good_q + 6'd1 : '0;
        out_d    = outside_now ? out_q + 6'd1 : '0;
        inside_d = inside_q | (vih_lo2 & vil_lo2);
        endw_d   = endw_q & ~(vhi_lo2 & vlo_lo2);
        if (good_now && fresh && (good_q + 6'd1 >= lock_target)) begin
          state_d = StLocked;
          bad_d   = '0;
        end else if (mode_q == ModeHold) begin
          if (!asis_q && (want_faster || want_slower) && !(want_faster ? outer_high : outer_low)) begin
            asis_d = 1'b1;                                       // lock point in a margin zone: kept
            good_d = '0;                                         // as it stands (no watchdog in hold)
          end
        end else if (cnt_q >= 8'(FineTimeoutCycles)) begin
          state_d = StFail;
        end else if (!asis_q && (want_faster || want_slower)) begin
          if (!searching || (want_faster && band_q == 3'd0) || (want_slower && band_q == 3'd7)) begin
            if (want_faster ? outer_high : outer_low) begin
              state_d = StFail;                                  // manual band, or past an end band:
            end else begin                                       // out of reach
              asis_d = 1'b1;                                     // manual or end band, its lock point in
              good_d = '0;                                       // a margin zone: kept as it stands
            end
          end else if (want_faster ? rej_q[band_q - 3'd1] : rej_q[band_q + 3'd1]) begin
            asis_d = 1'b1;                                       // neighbour rejected: keep this band
            good_d = '0;
          end else begin
            rej_d[band_q] = 1'b1;
            band_d   = want_faster ? band_q - 3'd1 : band_q + 3'd1;
            cnt_d    = '0;
            good_d   = '0;
            out_d    = '0;
            inside_d = 1'b0;
          end
        end
      end

      // LOCKED: watch for loss of lock
      StLocked: begin
        bad_d = bad_now ? bad_q + 3'd1 : '0;
        if (bad_now && (bad_q + 3'd1 >= 3'(LossCycles))) begin
          lol_d    = 1'b1;
          search_d = 1'b0;
          state_d  = StReset;
          cnt_d    = '0;
          if (mode_q == ModeHold) mode_d = ModeAuto;    // R17: precharge from RESET's first cycle
        end
      end

      // FAIL: until a reset
      StFail: begin
        cnt_d = cnt_q;
      end

      default: begin
        state_d  = StReset;
        search_d = 1'b0;
        cnt_d    = '0;
      end
    endcase
  end

  // outputs from the next state: flops
  always_comb begin
    vctl_rst_d  = (state_d == StReset && mode_d != ModeHold) || (state_d == StFail);
    coarse_en_d = (state_d == StCoarse);
    fine_en_d   = (state_d == StFine) || (state_d == StLocked);
    arm_d       = ((state_d == StFine) && !endw_d) || (state_d == StLocked);
    locked_d    = (state_d == StLocked);
    cal_fail_d  = (state_d == StFail);
    icp_d       = (mode_d == ModeHold) ? cicp_d : IcpByBand[2 * band_d +: 2];  // hold mode: cfg_icp
  end

  // ---- Registers ----
  always_ff @(posedge clk_l or negedge rst_core_n) begin
    if (!rst_core_n) begin
      state_q     <= StReset;
      cnt_q       <= '0;
      good_q      <= '0;
      out_q       <= '0;
      bad_q       <= '0;
      restarts_q  <= '0;
      search_q    <= 1'b0;
      inside_q    <= 1'b0;
      asis_q      <= 1'b0;
      endw_q      <= 1'b0;
      rej_q       <= '0;
      band_q      <= CfgBandReset;
      mode_q      <= CfgModeReset;
      cicp_q      <= CfgIcpReset;
      lockcnt_q   <= CfgLockcntReset;
      vctl_rst_q  <= 1'b0;                 // rises at the first clocked RESET cycle unless in hold mode
      coarse_en_q <= 1'b0;
      fine_en_q   <= 1'b0;
      arm_q       <= 1'b0;
      icp_q       <= IcpByBand[2 * CfgBandReset +: 2];
      locked_q    <= 1'b0;
      cal_fail_q  <= 1'b0;
    end else begin
      state_q     <= state_d;
      cnt_q       <= cnt_d;
      good_q      <= good_d;
      out_q       <= out_d;
      bad_q       <= bad_d;
      restarts_q  <= restarts_d;
      search_q    <= search_d;
      inside_q    <= inside_d;
      asis_q      <= asis_d;
      endw_q      <= endw_d;
      rej_q       <= rej_d;
      band_q      <= band_d;
      mode_q      <= mode_d;
      cicp_q      <= cicp_d;
      lockcnt_q   <= lockcnt_d;
      vctl_rst_q  <= vctl_rst_d;
      coarse_en_q <= coarse_en_d;
      fine_en_q   <= fine_en_d;
      arm_q       <= arm_d;
      icp_q       <= icp_d;
      locked_q    <= locked_d;
      cal_fail_q  <= cal_fail_d;
    end
  end

  // status, cleared only by rst_n
  always_ff @(posedge clk_l or negedge rst_stat_n) begin
    if (!rst_stat_n) begin
      lol_q      <= 1'b0;
      hold_ran_q <= 1'b0;
    end else begin
      lol_q      <= lol_d;
      hold_ran_q <= hold_ran_d;
    end
  end

  // reference lost while locked: the clock stops with the reference, so ref_ok's fall itself
  // captures locked (locked clears only after the reset synchroniser, two flops later). For
  // timing, ref_ok is this one flop's clock and locked_q reaches it asynchronously: the flow's
  // SDC must say so.
  assign lost_d = lost_q | locked_q;

  always_ff @(negedge ref_ok or negedge rst_stat_n) begin
    if (!rst_stat_n) lost_q <= 1'b0;
    else             lost_q <= lost_d;
  end

  assign vctl_rst  = vctl_rst_q;
  assign coarse_en = coarse_en_q;
  assign fine_en   = fine_en_q;
  assign arm       = arm_q;
  assign band      = band_q;
  assign icp       = icp_q;
  assign locked    = locked_q;
  assign lol       = lol_q | lost_q;
  assign cal_fail  = cal_fail_q;
  assign state     = state_q;

  // ---- Invariants (simulation only) ----
`ifndef SYNTHESIS
  always @(posedge clk_l) begin
    if (rst_core_n) begin
      assert (!(arm_q && vctl_rst_q))        else $error("cieda_ctrl: arm while vctl is precharged");
      assert (!(arm_q && state_q == StReset)) else $error("cieda_ctrl: arm in RESET");
      assert (!(coarse_en_q && fine_en_q))   else $error("cieda_ctrl: coarse and fine detectors both enabled");
      assert (!locked_q || (fine_en_q && arm_q)) else $error("cieda_ctrl: locked without fine_en and arm");
      assert (!(cal_fail_q && arm_q))        else $error("cieda_ctrl: arm in FAIL");
      // after a hold-mode run every restart is an auto search (R17): RESET precharges from its
      // second cycle on (the first after ref_ok's release starts from the reset value) and
      // leads to COARSE, never straight to FINE
      assert (!(hold_ran_q && state_q == StReset && cnt_q != '0) || vctl_rst_q)
        else $error("cieda_ctrl: RESET without precharge after a hold-mode run");
      assert (!(hold_ran_q && state_q == StReset && state_d == StFine))
        else $error("cieda_ctrl: FINE straight from RESET after a hold-mode run");
      assert (state_q == StReset || state_q == StCoarse || state_q == StFine || state_q == StLocked
              || state_q == StFail)
        else $error("cieda_ctrl: illegal state %0d", state_q);
    end
  end
`endif

endmodule
