// cieda_ctrl: Cieda's start-up sequencer, band search, lock and sticky loss-of-lock detection
//
// Purpose: bring the delay line to lock on the reference and keep watch. From a reset the
// logic precharges vctl, lets the coarse detector pull it down to coarse lock, searches for a
// band that holds the lock point inside the accept window, hands the loop to the phase
// detector, raises locked once the lock has held, and restarts on loss of lock or when the
// reference goes missing (the architecture, Sequence and band search). It runs on clk_l =
// fref / 4 from the transistor divider (150 to 300 MHz); its outputs are flops (they change
// only at clk_l's rising edge, R12 for arm) and every analog input passes a two-flop
// synchroniser ("two samples" below are the last two synchronised samples).
//
// States (state output):
//   RESET  (0) vctl_rst high, ResetCycles (hold mode: low, HoldResetCycles); configuration sampled
//   COARSE (1) coarse_en: the coarse detector pulls vctl down from vdd until early falls
//   FINE   (2) fine_en, arm: the phase detector drives vctl; the band is judged here
//   LOCKED (3) fine_en, arm, locked; loss of lock watched
//   FAIL   (4) cal_fail, arm low, vctl parked at vdd; left only by a reset
//
// Modes (cfg_mode): 0 auto (band search from cfg_band), 1 manual band (cfg_band, no search;
// where auto mode would step, manual mode fails), 2 hold, 3 reserved (acts as auto). Hold mode
// is the warm start of the transistor loop run (the design review R1): RESET lasts
// HoldResetCycles (the synchronisers' flush) without precharge, then FINE at once with
// cfg_band and cfg_icp, from the vctl that was there, with no band judgement and no time-out.
// It serves one start: the step from hold mode's RESET to FINE sets hold_ran_q, and while it
// is set every restart (loss of lock, ref_ok low) is an auto search with precharge, whatever
// cfg_mode says (the design review R17: a hold restart would start FINE again from a harmonic
// lock, or from the floor that a stopped reference leaves on vctl). hold_ran_q is status, like
// lol: only rst_n clears it, so the first start after rst_n takes cfg_mode again.
//
// Configuration: cfg_* come from a register bank outside; RESET samples them on each of its
// cycles at the start of a search (after rst_n, ref_ok low or loss of lock) and they are held
// everywhere else. The bank's reset values, which the reset test assumes: cfg_mode 0,
// cfg_band 3, cfg_icp 1, cfg_lockcnt 32 (0 acts as 1).
//
// Resets: rst_n and ref_ok each assert asynchronously and release through two flops. rst_n
// clears everything; ref_ok low clears the sequencer but not the status (lol, hold_ran_q), and
// sets lol at once if the loop was locked (lost_q, clocked by ref_ok's fall; R7). vctl_rst
// leaves reset low and rises at RESET's first clocked cycle unless the mode is hold.
//
// Band search (auto mode): the search starts at band SearchBand, whose 8d at full drive stays
// under 2T, so that early (tap 0 at tap 4's rise) reads without alias. COARSE restarts one band
// faster when early falls while vhi is still set, one band slower when vlo is set while early is
// still 1; these restarts reject no band;
// at band 0 or band 7 such an outcome goes on to FINE instead (the coarse point sits at 8d =
// 2 x duty x T, the fine one at T), with arm held low until vctl has left vhi and vlo, and the
// edge judged only after EndSettleCycles. FINE judges the band at its fine lock point (R6) and steps
// one band toward the accept window, staying in FINE, when vctl leaves the accept window after
// being inside it, reaches vhi or vlo after FineSettleCycles, or settles outside it with win_ok
// for cfg_lockcnt cycles; only such a step rejects the band it leaves. A band whose neighbour on
// the step's side was rejected, or that has no neighbour there (band 0, band 7), is accepted as it
// stands (LOCKED then needs vctl inside the outer window only). FAIL when vctl reaches vhi in band
// 0 or vlo in band 7 (the reference is out of the line's reach), after MaxRestarts coarse
// restarts, or on the COARSE or FINE watchdog (against a stuck analog side; no decision comes
// from elapsed time, R5).
//
// Lock: LOCKED after win_ok with vctl in the lock window for cfg_lockcnt cycles. Loss of lock:
// win_ok low or vctl past vhi or vlo for LossCycles consecutive cycles sets sticky lol and
// restarts from RESET with a fresh search (an auto one after a hold-mode run, precharging from
// RESET's first cycle). lol clears only on rst_n.
//
// Pump code: hold mode uses cfg_icp; every other run takes it from IcpByBand, one code a band,
// the code that keeps the loop gain G of every lock point of the band in 0.03..0.26 at every
// corner with the most margin (the architecture, Budgets), as cieda.codetable finds it.

`timescale 1ps / 1ps

module cieda_ctrl #(
  parameter int unsigned ResetCycles         = 8,    // logic cycles in RESET with vctl_rst high
  parameter int unsigned HoldResetCycles     = 2,    // logic cycles in RESET in hold mode (no precharge)
  parameter int unsigned CoarseSettleCycles  = 4,    // logic cycles before COARSE trusts early, vhi, vlo (2 synchroniser + 2 samples)
  parameter int unsigned FineSettleCycles    = 4,    // logic cycles before FINE judges vhi, vlo (the loop leaves the coarse point)
  parameter int unsigned EndSettleCycles     = 32,   // the same for an end band entered from COARSE at vhi or vlo: the phase detector slews vctl off the edge at a few mV a reference cycle (about 30 reference cycles from vdd to vhi at ss, band 0, code 3)
  parameter int unsigned LossCycles          = 4,    // consecutive bad logic cycles for loss of lock
  parameter int unsigned CoarseTimeoutCycles = 250,  // COARSE watchdog, logic cycles (a sweep takes about 30), at most 255
  parameter int unsigned FineTimeoutCycles   = 250,  // FINE watchdog, logic cycles (lock takes about 40 + cfg_lockcnt), at most 255
  parameter int unsigned MaxRestarts         = 7,    // coarse restarts in one search before FAIL, at most 7
  parameter int unsigned SearchBand          = 2,    // an auto search's first band: the slowest whose 8d at full drive stays under 2T at 1.2 GHz at every corner (1368 ps at ss against 1667), so that early reads without alias (band 3 at ss sits at 2T: its sweep read early through the alias and locked at 8d = 3T, the model bench at ss)
  parameter logic [15:0] IcpByBand           = {2'd0, 2'd0, 2'd0, 2'd0, 2'd1, 2'd1, 2'd2, 2'd3}  // pump code of band 7 .. band 0, two bits a band: set by cieda.codetable from the model bench's fits at tt, ss, ff and ff_cold (signoff sim model, 2026-12-21): G 0.033 to 0.243
) (
  // clock and resets
  input  logic       clk_l,        // fref / 4 from the transistor divider
  input  logic       rst_n,        // system reset, active low
  input  logic       ref_ok,       // reference present (missing-edge detector); low resets the sequencer

  // analog-side status (each through a two-flop synchroniser)
  input  logic       early,        // coarse: tap 4 rises before tap 0 falls
  input  logic       win_ok,       // lock windows good and no harmonic lock
  input  logic       vhi,          // vctl above the pump's control window (outer upper edge)
  input  logic       vlo,          // vctl below the pump's control window (outer lower edge)
  input  logic       vih,          // vctl above the accept window (upper edge less the margin)
  input  logic       vil,          // vctl below the accept window (lower edge plus the margin)

  // configuration registers (outside), sampled in RESET
  input  logic [1:0] cfg_mode,     // 0 auto, 1 manual band, 2 hold, 3 reserved (auto)
  input  logic [2:0] cfg_band,     // manual and hold band; start band of the auto search
  input  logic [1:0] cfg_icp,      // pump code in hold mode
  input  logic [5:0] cfg_lockcnt,  // logic cycles of good lock before LOCKED (0 acts as 1)

  // analog controls
  output logic       vctl_rst,     // precharge vctl to vdd (RESET, FAIL)
  output logic       coarse_en,    // coarse detector enabled (COARSE)
  output logic       fine_en,      // phase detector enabled (FINE, LOCKED)
  output logic       arm,          // combiners may toggle (FINE, LOCKED)
  output logic [2:0] band,         // delay line band, band 0 fastest
  output logic [1:0] icp,          // pump code, Icp = (1 + code) x Iunit

  // status
  output logic       locked,       // LOCKED
  output logic       lol,          // sticky loss of lock since rst_n
  output logic       cal_fail,     // FAIL: the band search found no band
  output logic [2:0] state         // sequencer state (encoding above)
);

  // ---- States and modes ----
  typedef enum logic [2:0] {
    StReset  = 3'd0,
    StCoarse = 3'd1,
    StFine   = 3'd2,
    StLocked = 3'd3,
    StFail   = 3'd4
  } state_e;

  localparam logic [1:0] ModeAuto   = 2'd0;
  localparam logic [1:0] ModeManual = 2'd1;
  localparam logic [1:0] ModeHold   = 2'd2;

  localparam logic [1:0] CfgModeReset    = ModeAuto;  // the register bank's reset values
  localparam logic [2:0] CfgBandReset    = 3'd3;
  localparam logic [1:0] CfgIcpReset     = 2'd1;
  localparam logic [5:0] CfgLockcntReset = 6'd32;

  // ---- Reset synchronisers: assert asynchronously, release on clk_l ----
  // rst_core_n clears the sequencer (rst_n or ref_ok low); rst_stat_n clears the status (rst_n).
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
  logic [7:0] cnt_q, cnt_d;           // cycles in the present state (RESET length, settle, watchdogs)
  logic [5:0] good_q, good_d;         // consecutive cycles of win_ok with vctl in the lock window
  logic [5:0] out_q, out_d;           // consecutive cycles of win_ok with vctl outside the accept window
  logic [2:0] bad_q, bad_d;           // consecutive bad cycles while LOCKED
  logic [2:0] restarts_q, restarts_d; // coarse restarts in this search
  logic       search_q, search_d;     // a search is under way: RESET keeps band and configuration
  logic       inside_q, inside_d;     // vctl was inside the accept window in this FINE band
  logic       asis_q, asis_d;         // band accepted as it stands: lock window is the outer one
  logic       endw_q, endw_d;         // an end band in FINE on trial: arm waits until vctl leaves vhi and vlo
  logic [7:0] rej_q, rej_d;           // bands rejected by FINE at their fine lock point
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
  logic       lol_q, lol_d;           // loss of lock seen by the sequencer
  logic       hold_ran_q, hold_ran_d; // the sequencer ran in hold mode since rst_n: restarts search (R17)
  logic       lost_q, lost_d;         // reference lost while locked (captured on ref_ok's fall)

  // ---- Next state ----
  logic [5:0] lock_target;
  logic       in_lock_win, good_now, outside_now, bad_now;
  logic       coarse_slow, coarse_fast, coarse_done;
  logic       want_faster, want_slower;
  logic       searching;              // auto mode: steps allowed

  assign lock_target = (lockcnt_q == 6'd0) ? 6'd1 : lockcnt_q;
  assign in_lock_win = asis_q ? (~vhi_s & ~vlo_s) : (~vih_s & ~vil_s);
  assign good_now    = win_ok_s & in_lock_win;
  assign outside_now = win_ok_s & (vih_s | vil_s);
  assign bad_now     = ~win_ok_s | vhi_s | vlo_s;
  assign searching   = (mode_q != ModeManual) && (mode_q != ModeHold);

  // COARSE outcomes, read from two synchronised samples
  assign coarse_slow = early_lo2 & vhi_hi2;   // early fell with vctl still above the window
  assign coarse_fast = early_hi2 & vlo_hi2;   // vctl at the floor with early still set
  assign coarse_done = early_lo2 & vhi_lo2;   // early fell inside the window (or at its floor)
  logic end_band;                             // no band beyond on the outcome's side
  assign end_band    = (coarse_slow && band_q == 3'd0) || (coarse_fast && band_q == 3'd7);

  // FINE: vctl has reached the outer window's edge (the band cannot hold the loop at all)
  logic outer_high, outer_low;
  logic [7:0] edge_wait;
  assign edge_wait  = endw_q ? 8'(EndSettleCycles) : 8'(FineSettleCycles);
  assign outer_high = vhi_hi2 & (cnt_q >= edge_wait);
  assign outer_low  = vlo_hi2 & (cnt_q >= edge_wait);

  // FINE: the band cannot hold the loop at a lock point inside the accept window
  assign want_faster = (vih_hi2 & inside_q) | outer_high
                     | (vih_s & outside_now & (out_q + 6'd1 >= lock_target));
  assign want_slower = (vil_hi2 & inside_q) | outer_low
                     | (vil_s & outside_now & (out_q + 6'd1 >= lock_target));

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
      // RESET: precharge vctl; at the start of a search, take the configuration (auto mode
      // after a hold-mode run, R17)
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
            state_d    = StFine;                       // warm start: FINE from the present vctl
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

      // COARSE: coarse DN pulses take vctl down from vdd until early falls
      StCoarse: begin
        if (cnt_q >= 8'(CoarseTimeoutCycles)) begin
          state_d = StFail;
        end else if (cnt_q >= 8'(CoarseSettleCycles)) begin
          if (searching && (coarse_slow || coarse_fast) && restarts_q >= 3'(MaxRestarts)) begin
            state_d = StFail;
          end else if (searching && (coarse_slow || coarse_fast) && !end_band) begin
            // wrong band for a coarse lock: step and restart, marking nothing rejected
            band_d     = coarse_slow ? band_q - 3'd1 : band_q + 3'd1;
            restarts_d = restarts_q + 3'd1;
            search_d   = 1'b1;
            state_d    = StReset;
            cnt_d      = '0;
          end else if (coarse_done || coarse_slow || coarse_fast) begin
            // coarse lock (manual mode takes any outcome): arm, hand over to the phase detector.
            // An end band in a search, too slow or too fast for the coarse point (which the
            // reference's duty moves off 8d = T), goes on too: FINE judges it at its fine lock
            // point, arm held low until vctl leaves the outer window's edge (a line that cannot
            // hold the reference fails with no clk4x edge)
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

      // FINE: phase detector on; lock count; band judged at the fine lock point
      StFine: begin
        good_d   = good_now ? good_q + 6'd1 : '0;
        out_d    = outside_now ? out_q + 6'd1 : '0;
        inside_d = inside_q | (vih_lo2 & vil_lo2);
        endw_d   = endw_q & ~(vhi_lo2 & vlo_lo2);
        if (good_now && (good_q + 6'd1 >= lock_target)) begin
          state_d = StLocked;
          bad_d   = '0;
        end else if (mode_q != ModeHold) begin
          if (cnt_q >= 8'(FineTimeoutCycles)) begin
            state_d = StFail;
          end else if (!asis_q && (want_faster || want_slower)) begin
            if (!searching) begin
              state_d = StFail;                                  // manual band cannot hold
            end else if ((want_faster && band_q == 3'd0) || (want_slower && band_q == 3'd7)) begin
              if (want_faster ? outer_high : outer_low) begin
                state_d = StFail;                                // past an end band: out of reach
              end else begin
                asis_d = 1'b1;                                   // an end band, its lock point in a
                good_d = '0;                                     // margin zone: kept as it stands
              end
            end else if (want_faster ? rej_q[band_q - 3'd1] : rej_q[band_q + 3'd1]) begin
              asis_d = 1'b1;                                     // neighbour rejected: keep this band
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

      // FAIL: calibration cannot succeed; wait for a reset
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

  // outputs from the next state, so that each is a flop
  always_comb begin
    vctl_rst_d  = (state_d == StReset && mode_d != ModeHold) || (state_d == StFail);
    coarse_en_d = (state_d == StCoarse);
    fine_en_d   = (state_d == StFine) || (state_d == StLocked);
    arm_d       = ((state_d == StFine) && !endw_d) || (state_d == StLocked);
    locked_d    = (state_d == StLocked);
    cal_fail_d  = (state_d == StFail);
    icp_d       = (mode_d == ModeHold) ? cicp_d : IcpByBand[2 * band_d +: 2];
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

  // status: sticky loss of lock and the memory of a hold-mode run, cleared only by rst_n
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
