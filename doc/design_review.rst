Design review table
===================

One row for each finding of the design review (R1 to R23) and each case of the plan's second
review (cases 1 to 4, read from the plan and the specification, nothing simulated). Severity is
the finding's consequence had it stood: high, a row or a mode of the chip fails or reads false;
medium, a figure or a budget is wrong, or a check costs too much to run; low, a statement is
wrong and nothing fails. "Shown by" names the bench, row and corner that show the fix; "CI" is
``signoff run signoff/cieda.toml`` on a clean clone, whose figures the README's results table
gives.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 28 12

   * - finding
     - severity
     - fix
     - shown by
     - status
   * - R1 the transistor loop run could never lock or arm
     - high
     - arm on entry to FINE in hold mode; cfg_lockcnt a register (reset 32, the loop bench writes 4);
       hold mode's RESET keeps the preset vctl
     - loop bench in CI, every corner: rows ``locked``, ``loop_settled``; ``arm_cycle`` 17.6; the seq
       bench's four hold cases
     - fixed
   * - R2 the DJ budget left out the static phase error
     - medium
     - DJ and static phase error read from one run and window
     - loop bench in CI, every corner: ``period_jitter_dj`` and ``static_phase_error`` from one transient
     - fixed
   * - R3 filter leakage 17 to 33 times the phase-error budget
     - high
     - leakage at most 0.06 % / 0.03 % of the least Icp at 125 C; reset overlap at most 40 ps at ss
     - pump bench in CI, every corner: ``leak_ps_1g2``, ``leak_ps_600``
     - fixed in the block bench; closed loop pending: loop600 not built
   * - R4 static phase error checked only at 1.2 GHz
     - high
     - bench loop600 in the slowest band that holds 600 MHz
     - pending: rows ``locked_600``, ``static_phase_error_600`` (loop600 not built)
     - pending
   * - R5 the band search read vctl from elapsed time
     - high
     - window comparators (vwin) on vctl; decisions by vhi, vlo, early; a band whose neighbour was
       rejected is accepted as it stands; an auto search starts at band 2, whose 8d at full drive
       stays under 2T (a start in band 3 locked at 8d = 3T at ss: failure note
       logic-search-start-alias)
     - model bench, cold starts at 0.6, 0.75, 0.9, 1.05 and 1.2 GHz at every corner (signoff sim at each corner and .ci/run on a clean clone of commit d62af91, 2026-12-21):
       ``lock_time`` 491 (tt), 382 (ss), 759 (ff), 787 (ff_cold) reference cycles; logic bench's
       search cases at tt; seq bench's auto searches; ``band_overlap`` (line bench)
     - fixed
   * - R6 a duty away from 50 % put the lock outside the band
     - high
     - the band judged at the fine lock point by vwin, not in COARSE; an end band too slow or too
       fast for the coarse point goes on to FINE (arm held low until vctl leaves vhi and vlo)
     - model bench's cold starts at 0.6 and 1.2 GHz with 40 and 60 % duty at every corner (signoff sim at each corner and .ci/run on a clean clone of commit d62af91, 2026-12-21);
       logic bench cases duty40_0g6 and duty60_1g2 (8d within 2 % of T); seq bench cases
     - fixed
   * - R7 a stopped reference hung the loop
     - high
     - DN cut off at vlo; en low clears the pfd; div4 on the reference; refdet resets the logic
     - logic bench case ref_stop_0g75 at tt (stop for 200 ns, return, new search, relock; signoff sim,
       2026-12-21); detectors bench (refdet); the seq bench's three reference cases
     - fixed
   * - R8 harmonic false lock
     - high
     - harmonic check in cdet, part of win_ok; the search's first band below the alias (R5)
     - logic bench cases step_auto_0g6_1g2, step_auto_1g2_0g6 and the two hold-mode steps at tt
       (lol, a new search, relock, clk4x at 4 x fref; signoff sim, 2026-12-21); detectors bench
       (``cdet_win_ok_harm`` at 2 T)
     - partly: no 0.9 to 1.2 GHz step case in the logic bench
   * - R9 loop gain above fref/20
     - medium
     - G = gain_pfd x Icp x K_line / C_F held in 0.03 to 0.26: the pump's unit current follows the
       line's own current (bias), and each band's code is set by cieda.codetable from the model
       bench's fits at every corner
     - model bench at the four corners (signoff sim, 2026-12-21): ``loop_bandwidth`` 0.026 to 0.044,
       G 0.033 to 0.243; loop bench at tt with the self-biased pump (signoff sim, 2026-12-21):
       ``loop_gain`` 0.286 read from the step's decay, against 0.171 by the fit
     - partly: the transistor loop's step reads a G over 0.26 at tt, from the pump's state after
       the step's long UP pulses (signoff/pending, model_agreement; R23)
   * - R10 the quadrature sign left to power-up
     - medium
     - both combiners held low while arm is low
     - loop bench in CI, every corner: ``quadrature_order`` (c2q after c2i by T/8)
     - fixed
   * - R11 tap spacing under mismatch budgeted from full drive
     - medium
     - delay-setting devices at low gm/Id, split into instances
     - mismatch bench at tt in CI: ``tap_spacing`` (20 seeds, 15 mV)
     - met at 4 ps; the 2 ps design goal is not
   * - R12 the arm timing margin stated wrongly
     - low
     - arm from a flop on clk_l, its output delay bounded in the flow's SDC from tap 0's edge
     - flow bench in CI: ``flow_setup_slow``, ``flow_hold_slow``, ``flow_setup_fast``, ``flow_hold_fast``
     - fixed
   * - R13 the model's detector gain 1.00, the transistors' 1.17
     - medium
     - the model's pump scaled by the pfd and cpump's measured charge per ps of error at the corner,
       each code, small errors of both signs at the lock vctl
     - model bench and loop bench fits (gain_pfd 1.29 to 1.38 at tt); ``loop_bandwidth`` met at
       every corner; ``model_agreement`` missed at tt (36.9 %, loop bench, signoff sim, 2026-12-21)
     - partly: the transistor loop's step carries a pump state the model lacks (signoff/pending)
   * - R14 the transistor loop runs do not fit their time
     - medium
     - runs sized by count from the corner's G by the fit; 2 ps steps (24 s of core a cycle against
       44 at 1 ps before arm); the specification's two runs where still too long
     - .ci/run on a clean clone of commit d62af91 (2026-12-21): the loop bench 27, 37 and 28 minutes
       at tt, ss and ff (50, 79, 53 cycles); CI 228 minutes of core on 8 cores
     - pending: over 25 minutes a corner (signoff/pending, loop_runtime); the two-run method and a
       shorter hold-mode reset are the next issue's
   * - R15 the logic bench's search cases are decided by the line
     - medium
     - each search case made in the model's fitted line: no band holds 8d = T (cal_fail, arm low, no
       clk4x edge), a gap between two bands (accepted as it stands), lock points in each margin zone
     - logic bench at tt (signoff sim, 2026-12-21): 19 cases, 0 failures (``logic_bench``,
       ``logic_cases``); the fault logic_no_rejection is caught by its gap case
     - fixed
   * - R16 the pump's mirrors decide the static phase error under mismatch
     - high
     - sigma(Iup/Idn) x overlap at most 2.3 ps: low gm/Id or degenerated mirrors, a shorter overlap
     - pending: the spe_mismatch bench, every corner (``static_phase_error_mismatch``), with the
       pump's resizing
     - pending
   * - R17 hold mode has no way out of a harmonic lock
     - medium
     - every restart out of hold mode is an auto RESET with precharge and band search
     - logic bench cases step_hold_0g6_1g2 and step_hold_1g2_0g6 at tt (signoff sim, 2026-12-21);
       the seq bench's hold restart cases
     - fixed
   * - R18 the loop rows ran a pump code the chip never uses
     - high
     - the logic's code table set from the measured line gains (cieda.codetable); loop and loop600
       run the table's code
     - loop bench prints band and code (band 1, code 2 at tt, signoff sim, 2026-12-21); the model
       bench's cases run the logic's table; ``loop_bandwidth`` met at every corner
     - fixed for the loop bench; loop600 not built
   * - R19 the bandwidth judged over the wrong lock points
     - medium
     - bw_ratio the worst G over the lock points of in-range references, across the outer window,
       each band at its table code
     - model bench at every corner (signoff sim at each corner and .ci/run on a clean clone of commit d62af91, 2026-12-21): ``loop_bandwidth`` 0.036 (tt), 0.026 (ss), 0.032 (ff),
       0.044 (ff_cold); G 0.033 to 0.243
     - fixed
   * - R20 the transistor loop deck fails away from its point
     - medium
     - find the cause (a source breakpoint meeting a bridge's edge); ``make loop`` takes reference
       and duty
     - pending: the loop deck's fix and a recorded sweep of reference and duty; the loop bench's
       deck at ff_cold stops alike after arm (failure note loop-timestep-ff-cold)
     - pending
   * - R21 the reference an ideal source on the line's input
     - low
     - the reference's driver of kit devices behind 200 ohm (benches/refdrv.sp) in every bench
       that feeds ref, D_in, div4's or refdet's input; taps stay ideal on purpose
     - line, mismatch, detectors and outpath benches at tt (signoff sim, 2026-12-21), each run
       before and after the driver: the rows moved under 0.1 % (``range_high`` 8.6064 to 8.6053 GHz,
       ``band_overlap`` 68.226 to 68.212 %, ``tap_spacing`` 3.1055 to 3.1046 ps), refdet's times by
       2 ps at most; the pump bench has no reference input
     - fixed: the loop bench with the driver at tt (signoff sim, 2026-12-21) and at every corner in CI
   * - R22 period jitter and duty under mismatch never computed
     - medium
     - the mismatch bench prints the 4x clock's period jitter and duty from each seed's taps
     - pending: the mismatch bench's figures (not built yet)
     - pending
   * - R23 the loop rings at slow and cold
     - high
     - G at most 0.26 with no overshoot at every crossing: a self-biased pump, no second pole near
       the bandwidth
     - the pump is self-biased (bias; model bench at the four corners, 2026-12-21: G at most 0.243);
       iref's pole, 38 to 148 MHz over the corners (AC runs of bias and cpump at each 1.2 GHz lock
       point, 2026-12-21), only delays Icp's tracking of vctl and is no pole of the loop; pending: the crossings record and a row on a short bench at -40 C
     - pending
   * - case 1: bands rejected in COARSE block the step FINE needs
     - high
     - only a FINE step marks a band rejected
     - seq bench in CI: ``band_search_coarse_rejection``
     - fixed
   * - case 2: no signal tells the logic where the accept window is
     - medium
     - inner comparators vih and vil; accept and count lock only inside them
     - pump bench in CI, every corner: ``accept_margin_low``, ``accept_margin_high``; seq bench auto cases
     - fixed; the 20 mV floor is a first cut, the drift over temperature not measured
   * - case 3: static phase error runs can end before the error settles
     - medium
     - runs sized by count from the loop gain; the bench prints ``settled``
     - loop bench in CI, every corner: ``loop_settled``
     - fixed at 1.2 GHz; loop600 pending
   * - case 4: static phase error never run under mismatch
     - high
     - fixed-seed mismatch run of the pump's mirrors, the pfd and the tap buffers at held vctl
     - pending: the spe_mismatch bench (as R16)
     - pending
