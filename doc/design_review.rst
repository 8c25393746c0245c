Design review table
===================

One row for each finding of the design review (R1 to R48) and each case of the plan's second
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
     - pump bench at every corner (make blocks on commit 718e124, runs/blocks, 2026-12-21; the same
       figures as in .ci/run on a clean clone of commit d9f21f7, when the accept rows still read
       it; it gates no row since they moved to the vwin deck):
       ``leak_ps_1g2`` 0.013, 0.200, 0.194, 0.011 ps and ``leak_ps_600`` 0.026, 0.401, 0.389,
       0.023 ps at tt, ss, ff, ff_cold
     - fixed in the block bench; the closed loop at 600 MHz: loop600 in CI (``static_phase_error_600``)
   * - R4 static phase error checked only at 1.2 GHz
     - high
     - bench loop600: the whole loop at 600 MHz in the band that the logic's search settles on at the
       corner (a cold start of the model fitted in the same run), the table's code, 2 ps steps, the
       static phase error as the transistors' offset of zero net charge
     - loop600 at every corner (.ci/run on clean clones of commits c185baf, 18661b2 and a1eeb58, 2026-12-21, the same figures): ``static_phase_error_600`` 1.69 (tt, band 4), 4.29 (ss, band 2), 2.85 (ff, band 6), 0.61 ps (ff_cold, band 7); ``locked_600`` at each
     - fixed
   * - R5 the band search read vctl from elapsed time
     - high
     - window comparators (vwin) on vctl; decisions by vhi, vlo, early; a band whose neighbour was
       rejected is accepted as it stands; an auto search starts at band 2, whose 8d at full drive
       stays under 2T (a start in band 3 locked at 8d = 3T at ss: failure note
       logic-search-start-alias)
     - model bench, cold starts at 0.6, 0.75, 0.9, 1.05 and 1.2 GHz at every corner (signoff sim at each corner and .ci/run on clean clones of commits d62af91, 18661b2 and a1eeb58, 2026-12-21, the same figures):
       ``lock_time`` 491 (tt), 382 (ss), 759 (ff), 787 (ff_cold) reference cycles; logic bench's
       search cases at tt; seq bench's auto searches; ``band_overlap`` (line bench)
     - fixed
   * - R6 a duty away from 50 % put the lock outside the band
     - high
     - the band judged at the fine lock point by vwin, not in COARSE; an end band too slow or too
       fast for the coarse point goes on to FINE (arm held low until vctl leaves vhi and vlo)
     - model bench's cold starts at 0.6 and 1.2 GHz with 40 and 60 % duty at every corner (signoff sim at each corner and .ci/run on clean clones of commits d62af91, 18661b2 and a1eeb58, 2026-12-21, the same figures);
       logic bench cases duty40_0g6 and duty60_1g2 (8d within 2 % of T); seq bench cases
     - fixed
   * - R7 a stopped reference hung the loop
     - high
     - DN cut off at vlo; en low clears the pfd; div4 on the reference; refdet resets the logic
     - logic bench case ref_stop_0g75 at tt (stop for 200 ns, return, new search, relock; signoff sim,
       2026-12-21); refdet bench (a plain deck; the detectors bench before it); the seq bench's three
       reference cases
     - fixed
   * - R8 harmonic false lock
     - high
     - harmonic check in cdet, part of win_ok; the search's first band below the alias (R5)
     - logic bench cases step_auto_0g6_1g2, step_auto_1g2_0g6 and the two hold-mode steps at tt
       (lol, a new search, relock, clk4x at 4 x fref; signoff sim, 2026-12-21); cdet bench
       (``cdet_win_ok_harm`` at 2 T)
     - partly: no 0.9 to 1.2 GHz step case in the logic bench
   * - R9 loop gain above fref/20
     - medium
     - G = gain_pfd x Icp x K_line / C_F held in 0.03 to 0.26: the pump's unit current follows the
       line's own current (bias), and each band's code is set by cieda.codetable from the model
       bench's fits at every corner
     - model bench at the four corners (``loop_bandwidth``, CI); the transistors' own G from their
       charge against error in the loop bench (.ci/run on clean clones of commits c185baf, 18661b2 and a1eeb58, 2026-12-21, the same figures: 0.152, 0.065, 0.136, 0.086 at tt, ss, ff, ff_cold, against 0.171, 0.081, 0.154, 0.111 by the fit); at the crossings, G at most 0.226
       (runs/crossings.md) and the row ``loop_gain_slow_cold`` (ss at -40 C)
     - fixed (the 0.286 read before was the loop deck's start-up, R23)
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
       every corner; ``model_agreement`` 3.7, 12.4, 7.0, 13.2 % at tt, ss, ff, ff_cold (.ci/run on clean clones of commits c185baf, 18661b2 and a1eeb58, 2026-12-21, the same figures)
     - fixed
   * - R14 the transistor loop runs do not fit their time
     - medium
     - each loop bench sizes its single run by count from the corner's G by the fit (arm, settling,
       16 measured cycles) and, where it exceeds 25 minutes a corner, runs the specification's two
       runs: the model's settling run with the logic, and ten reference cycles on transistors alone
       started in lock, the logic's outputs as sources (no pre-arm reset at all); the bias and pump
       nodes preset at their operating point (bias_point)
     - loop and loop600 at every corner (.ci/run on a clean clone of commit a1eeb58, 2026-12-21):
       transistor runs of 14 reference cycles, 375 to 520 s (loop), and of 13, 535 to 749 s
       (loop600); benches 632 to 870 and 784 to 1128 s of wall time with 8 benches on 8 cores;
       every single run sized at 49 to 79 cycles, 31 to 78 minutes, so two runs at every corner
     - fixed for each run (within 25 minutes a corner); CI as a whole took 253 minutes of processor
       time in that run, over the 200 (signoff/pending, ci_runtime)
   * - R15 the logic bench's search cases are decided by the line
     - medium
     - each search case made in the model's fitted line: no band holds 8d = T (cal_fail, arm low, no
       clk4x edge), a gap between two bands (accepted as it stands), lock points in each margin zone
     - logic bench at tt (signoff sim, 2026-12-21): 19 cases, 0 failures (``logic_bench``,
       ``logic_cases``); the fault logic_no_rejection is caught by its gap case
     - fixed
   * - R16 the pump's mirrors decide the static phase error under mismatch
     - high
     - sigma(Iup/Idn) x overlap at most 1.1 ps (the architecture, Second cut): the mirrors as m = N
       lines; a shorter overlap. Neither landed: the pump's m = N cut (sigma(Iup/Idn) 2.0 to 4.3 %) has
       no operating point of its window sweep (failure note pump-m-operating-point), the overlap cut
       unsettled the whole loop at ff_cold (pfd-overlap-cut)
     - spe_mismatch bench, every corner (signoff run on a clean clone of commit 4aa6133, 2026-12-22): worst of 20 seeds 22.52 (tt), 18.10
       (ss), 11.37 (ff), 19.40 ps (ff_cold), against 6; alone at tt the pump gives 5.11 ps sigma, the
       pfd 1.14, the buffers 1.76; five attempts recorded (failure note spe-mismatch-row)
     - pending: ``static_phase_error_mismatch`` missed (signoff/pending), the pump's second cut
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
     - loop and loop600 print band and code at every corner (CI); the model bench's cases run the
       logic's table; ``loop_bandwidth`` met at every corner
     - fixed
   * - R19 the bandwidth judged over the wrong lock points
     - medium
     - bw_ratio the worst G over the lock points of in-range references, across the outer window,
       each band at its table code
     - model bench at every corner (signoff sim at each corner and .ci/run on clean clones of commits d62af91, 18661b2 and a1eeb58, 2026-12-21, the same figures): ``loop_bandwidth`` 0.036 (tt), 0.026 (ss), 0.032 (ff),
       0.044 (ff_cold); G 0.033 to 0.243
     - fixed
   * - R20 the transistor loop deck fails away from its point
     - medium
     - the cause is the pump's switching at the pfd's reset taken in one 2 ps step while the
       truncation control idles at the default charge tolerance (not the source's breakpoints, the
       bridges or the logic: one change a run, failure note loop-timestep-ff-cold); chgtol 1e-17 C, and a
       transistor run that still stops rerun once at 1 ps;
       ``make loop`` takes FREF and DUTY, and the loop bench runs in the band of the search there
     - the ff_cold deck rerun with chgtol (and with 1 ps steps: within 0.1 ps); loop and loop600 at
       ff_cold (.ci/run on clean clones of commits c185baf, 18661b2 and a1eeb58, 2026-12-21, the same figures: the loop rows met at every corner); the sweep at 0.75, 0.9, 1.05 GHz and 1.2 GHz at 40 and 60 % at tt
       (runs/loop-sweep.md)
     - fixed
   * - R21 the reference an ideal source on the line's input
     - low
     - the reference's driver of kit devices behind 200 ohm (benches/refdrv.sp) in every bench
       that feeds ref, D_in, div4's or refdet's input; taps stay ideal on purpose
     - line, mismatch, detectors and outpath benches at tt (signoff sim, 2026-12-21), each run
       before and after the driver: the rows moved under 0.1 % (``range_high`` 8.6064 to 8.6053 GHz,
       ``band_overlap`` 68.226 to 68.212 %, ``tap_spacing`` 3.1055 to 3.1046 ps), refdet's times by
       2 ps at most (the detectors and outpath benches then; the refdet, div4 and outpath decks now
       drive their references the same way); the pump bench has no reference input
     - fixed: the loop bench with the driver at tt (signoff sim, 2026-12-21) and at every corner in CI
   * - R22 period jitter and duty under mismatch never computed
     - medium
     - the mismatch bench prints the 4x clock's period jitter and duty from each seed's taps
       (cieda.tapclock)
     - mismatch bench at tt (signoff sim, 2026-12-21): 20.5 ps of period jitter at the worst seed,
       6 seeds over 10 ps; duty 47.3 to 52.7 % a period; 0.16 ps and 50.0 % without mismatch
     - fixed as figures; the jitter they show is on signoff/pending (djpp_mismatch)
   * - R23 the loop rings at slow and cold
     - high
     - the loop has no second pole: pbias follows vctl in 0.13 ns, iref in 2.3 ns and vgn 2 ns later,
       and Iunit moves 3.9 % per 10 mV (failure note loop-second-pole); the ringing came from the
       loop deck's power-up, which left the pump's mirror gates tens of ns from their bias so that
       DN was nearly off when the detector came on; the loop deck now starts the bias and pump
       nodes at their operating point (bias_point, failure note loop-bias-startup)
     - cut loops from the preset (tt G 0.183, ss 0.082 against 0.171, 0.081 by the fit; ss at -40 C
       from -41.4 ps with no overshoot), the whole loop with the logic at tt (G 0.17, no overshoot);
       loop bench in CI at every corner (``model_agreement`` 3.7 to 13.2 %, .ci/run on clean clones of commits c185baf, 18661b2 and a1eeb58, 2026-12-21, the same figures); the row ``loop_gain_slow_cold`` (model bench at ss and -40 C: G 0.201, same run); crossings (runs/crossings.md)
     - fixed
   * - R24 period jitter read before the loop has settled
     - high
     - the transistor run of the two runs starts at the pump's zero-charge error at the lock point and
       code (cieda.pumppoint), vctl, the pump's mirror gates and its floating leg sources clamped at
       their preset through the line's power-up and the detector's first two pairs (the sag and the
       kicks power-up gives them go into the clamps); four pairs at lock, where period jitter, duty,
       the count, quadrature and power are read over the pairs within 1 ps of the zero-charge offset,
       the whole run's jitter and duty printed beside them; then a 4 ps step of the reference's
       period, whose correction gives the sign, the gain, the offset of zero net charge and the
       comparison with the model (failure notes loop-dj-start-error, loop-pump-gate-kick,
       loop-pump-floating-start, loop-small-step-fit, pump-point-bend)
     - loop and loop600 in CI, every corner: ``period_jitter_dj``, ``duty_cycle`` at lock, ``djpp_run_ps``
       beside them, the project rows ``loop_start`` and ``loop600_start`` (the first pair within 1 ps of
       the intended start) and ``loop_lock_pairs``, ``loop600_lock_pairs`` in .ci/run on clean clones of commits
       5be315d and 6180468 (2026-12-22, the same figures): DJ at lock 1.71, 1.37, 0.97, 2.06 ps at 1.2 GHz (tt, ss, ff, ff_cold) and
       1.17, 1.40, 1.10, 1.20 ps at 600 MHz, against 4.4 to 6.1 ps over the whole run with the step's
       cycles; duty 49.55 to 50.32 %; the first pair 0.003 to 0.41 ps from its intended start; four
       pairs at lock everywhere; every zero-charge fit under 5 % of its span (0.34 to 3.13 uV rms),
       ``model_agreement`` 1.5 to 11.2 %; with the line's second cut the tt run started 1.03 ps off
       (signoff run on a clean clone of commit a5000cc), from the preset's slope and time step, which
       a Newton step on a full line run at the preset mends (failure note loop-preset-newton):
       ``signoff sim`` of loop and loop600 at each corner, 2026-12-23, first pair 0.05 to 0.18 ps from
       its intended start, four pairs at lock everywhere
     - fixed
   * - R25 the line's matching needs N of 4 to 6, and power to match
     - high
     - the line's second cut, N = 6: sinv's switches and starve and pbias legs at m = 18, its fixed
       legs at m = 6, the bank switches at m = 6, the tap buffers' first inverter at m = 18 and second
       at 6 + 9 one-fin devices, tap 9's dummy and the bias block's replica as sinv's lines; cf six
       and cu 6.9 times the first cut's (failure notes line-n4-tap-allocation, line-n6-bank-unit,
       loop-vctl-clamp-n6); project rows djpp_mismatch, duty_mismatch, tap_spacing_allocation and
       power_allocation
     - mismatch bench at tt and loop bench at tt in CI (the README's results): tap_spacing 1.23 ps
       rms, djpp_mismatch 7.35 ps and duty_mismatch 50.49 % at the worst seed, the line 302 uW,
       power 0.56 mW at 1.2 GHz (the signoff run of commit a5000cc)
     - fixed
   * - R26 at the slow corner the window's top has 45 mV, spent twice
     - high
     - band 0 faster against its wires: its fixed load six times the first cut's while the 0.15 fF
       wires stay, so the 1.2 GHz lock point at ss moves from 0.429 to 0.353 V; project row
       range_high_doubled_wire (ss, cwire 0.3 fF). vwin's pairs and replicas are drawn in the
       spe_mismatch bench; their cut is the third cut's (R34)
     - line bench in CI (the README's results): range_high 6.21 GHz at ss, 5.98 GHz at ss with
       0.3 fF; the 1.2 GHz lock point at ss in band 0 at 0.353 V, 121 mV under vih (0.4736 V, the
       vwin bench at ss), 0.367 V at 0.3 fF; every row at 0.3 fF in runs/wireload.md
     - fixed for the line; the comparators' part pending (accept_mismatch, R34)
   * - R27 on a mismatched die the loop gain leaves its range
     - medium
     - Icp and G printed over the seeds at the fitted model's G_max and G_min lock points (spe_mismatch,
       every corner, the bias block drawn with the pump). The unit-current chain and the pump under N
       (sigma(Icp) 2.3 to 3.7 %) have no operating point as m = N lines (failure note
       pump-m-operating-point): not landed
     - spe_mismatch in CI (signoff run on a clean clone of commit 4aa6133, 2026-12-22): G at the G_max lock point over the seeds up to 0.461 (worst corner
       ff_cold; at most 0.30 allocated), Icp sigma 23 to 40 % at the 1.2 GHz lock points (signoff/pending
       gain_mismatch)
     - pending: the second cut of the pump
   * - R28 the static phase error was budgeted at its easiest point
     - high
     - the bench at code 0 and the slow corner as they fall: the 1.2 GHz lock point at every corner
       (ff_cold's at code 0) and the 600 MHz lock point at tt (code 0) and ss, a project row
       (static_phase_error_mismatch_600); each group drawn alone at tt. The pfd's cut (0.48 ps sigma,
       the overlap cut to 20.4 ps at ss with the dead zone closed by the net charge at -/+ 0.25 ps)
       left the whole loop unsettled at ff_cold and offset at tt: not landed (failure notes
       pfd-overlap-cut, pfd-reset-race-mismatch)
     - spe_mismatch in CI (signoff run on a clean clone of commit 4aa6133, 2026-12-22): worst seed 22.52, 18.10, 11.37, 19.40 ps at tt, ss, ff, ff_cold; at 600 MHz 23.73, 23.74 ps at tt
       and ss; alone at tt the pump 5.11 ps sigma, the pfd 1.14, the buffers 1.76
     - pending: ``static_phase_error_mismatch`` and ``static_phase_error_mismatch_600`` missed
       (signoff/pending), the pump's and pfd's second cut
   * - R29 CI within 150 core-minutes did not add up
     - medium
     - the tuning sweep out of CI (the tuning bench, ``make tuning``, recorded in runs/tuning/); the
       row ``loop_gain_slow_cold`` and its fault ``lpf_half_filter_cap`` on the gain bench, the fit
       alone; parallel devices as m = N (sinv's legs and switches and the tap buffers' first inverters,
       446 devices of the line in 246 instances; the mismatch benches expand each into its N draws, so
       their figures stand: tap_spacing 3.10462 ps and spe_max_ps 26.254 ps at tt before and after);
       the loop benches' transistor run of 13 or 14 cycles from a start in lock; each command bench's
       processor time printed (``core_s``, through ``cieda.timed``) and summed by bench against the
       share signoff/cieda.toml states (``python -m cieda.citime``, in .ci/run). Each loop bench still
       fits every band: the 1.2 GHz bench's band choice and the 600 MHz bench's search read them, and
       the measured total is within 150 without a narrower fit
     - .ci/run's processor-time line and cieda.citime's table : .ci/run on a clean clone of commit 6180468
       (2026-12-22), 1034 s of wall time on 8 cores, 6459 s of processor time, 107 minutes of one core
       (5be315d: 107 as well; 0e27d10, the same benches and figures: 120; a0caffa: 119 on this
       machine); by bench: loop600 28.3, loop 20.1, model
       16.3, spe_mismatch 9.5, mismatch 5.7, logic 4.6, flow 4.5, line 3.7, budget 1.7, gain 1.3, vwin
       0.5, the faults 11.1
     - fixed
   * - R30 the range rows are read at the pump's window, not where lock is accepted
     - high
     - not built: range_low, range_high and band_overlap are still read at the pump window's edges
     - none yet
     - pending: the window detector's cut (the third cut), with R34
   * - R31 the static phase error budget took the worst of 20 seeds at twice sigma, and left out 600 MHz
     - high
     - the buffers judged at 600 MHz: their first inverter at 6 x N one-fin devices a side, the tap
       node's fixed load 1.5 fF lighter so the bands keep their plan (failure note
       tapbuf-n36-band-plan); the pfd's second cut (m = N phase and reset paths, the first cut's
       overlap); spe_mismatch prints each group drawn alone at tt and the ratio of all drawn together
       to their root-sum-square, and the buffers alone at 600 MHz (row ``tapbuf_offset_600``)
     - spe_mismatch in CI (.ci/run on a clean clone of commit 5a53a78): ``tapbuf_offset_600`` 0.99 ps
       at tt and 1.11 ps at ss (at most 1.2; 1.30 and 1.55 at 3 x N); at 1.2 GHz, tt, the groups
       alone read pump 5.64, pfd 0.53, buffers 0.48 ps sigma, all together 2.05 times their
       root-sum-square; every bench the buffers touch met at each of its corners
     - buffers and pfd fixed; pending: static_phase_error_mismatch and its 600 MHz row, the pump's
       cut (R33, signoff/pending)
   * - R32 a global shunt is no stand-in for junction leakage
     - high
     - in part: cieda.modelfit's fallback ladder ends with a start from a ramped supply (the
       circuit's state after the supply's ramp, held as .ic through the operating point), no shunt
       anywhere; the pump window from a transient from a ramped supply (cieda.pumpwindow: within
       0.12 mV and 0.06 % of the DC sweep at every corner, a 40 us ramp within 0.08 mV; failure note
       pump-window-transient); the ratio and leakage decks as transients are not built. The m = N
       pump's stops were found to be the probes', not its nodes': an m = N line rounds its terminal
       currents to about N x 6e-14 A, so a source whose current is a few nA never converges; every
       ideal driver of spe_mismatch's offset deck carries a fixed 10 uA beside its load (failure
       notes pump-third-cut-transients, tapbuf-n36-band-plan)
     - gain bench at ss and -40 C (``signoff sim``, 2026-12-23): the pump deck took the ramped start,
       ``loop_gain_slow_cold`` 0.194 (0.190 on the shunt, whose q read 0.7 to 2.7 % low and whose
       zero 0.36 to 0.80 ps late); a ramp four times slower moved q by at most 0.02 % and the zero by
       0.0006 ps, and at tt, where the DC point is found, the ramped start gave the same q within
       0.002 % (failure note gain-pump-op-n6)
     - pending: the pump's third cut, its ratio and leakage figures from transients
   * - R33 in weak inversion the density is not free
     - medium
     - studied, not built: the pump's mirrors and diodes as one-fin lines at 1/40 of the first cut's
       density (unit legs m = 960) and its unit-current chain as m lines; over 20 seeds, one die a
       transient from a ramped supply at each corner's lock points and codes, sigma(Iup/Idn) 1.65 to
       3.33 % and Icp sigma 1.36 to 2.76 %, Icp within 0.8 % of the first cut's; its idle pump does
       not simulate and its window's bias lags a fast ramp (failure notes pump-third-cut-transients,
       pump-window-ramp-lag). Two legs tried with those sizes, outside signoff (2026-12-23): the
       source-switched legs return their sources' charge to vctl after each pulse (zero-charge offset
       -122 ps at tt, +2.1 for the first cut) and the mirror lines' fins leak 0.15 % of Icp into vctl
       at ss (failure note pump-source-switched-charge); drain-switched legs simulate in every state
       but each pulse carries 1 to 9 fC of drain charge (-79 ps at tt; failure note
       pump-drain-switched-legs). Both need an off leg's node held at vctl by a unity-gain replica of
       it, not yet designed
     - none yet
     - pending: gain_mismatch (signoff/pending)
   * - R34 more input devices cannot give the accept margins
     - high
     - not built: thresholds from one resistor string, first stages of gain 10 or more
     - none yet
     - pending: accept_mismatch (signoff/pending)
   * - R35 vwin moved vctl with nothing to decide
     - medium
     - not built: the loop bench does not yet print vwin's net charge on vctl a cycle
     - none yet
     - pending: with the window detector's cut
   * - R36 the block decks and the whole loop disagreed on the offset
     - medium
     - the loop benches print the whole loop's zero-charge offset against its own pump block deck's
       (cieda.pumppoint), as the project rows ``loop_offset_agreement`` and
       ``loop600_offset_agreement`` (at most 1 ps, every corner); the cause of the second-cut
       disagreement (-9.2 ps in the loop against -1.7 ps) was the second cut's window comparators,
       which were in the tree with that pfd: their threshold node started high in the loop deck, held
       vlo past the clamps' release and cut the pump's DN legs for two pairs (failure note
       pfd-overlap-cut, third addendum); with the first cut's comparators the pfd's second cut agrees
       within 0.1 ps at tt, and it is in the product
     - loop and loop600 in CI (.ci/run on a clean clone of commit d93aded, 2026-12-23), the pfd's
       second cut: 0.10, 0.13, 0.14 and 0.47 ps apart at 1.2 GHz (tt, ss, ff, ff_cold), 0.41, 0.07,
       0.49 and 0.48 ps at 600 MHz
     - fixed
   * - R37 one-fin parallel lines cannot match the pump at its current
     - high
     - not built: the pump's unit mirrors, diodes and DN reference copy as K x N series-parallel arrays
       (the architecture, Fourth cut); a first draft (16 one-fin devices in series, each line m = 24 or
       48, steered legs, a two-pair follower on the steering node) was drawn and not landed: its DN
       legs delivered 64 nA and its follower did not hold vctl in the first smoke run at tt (failure
       note pump-fourth-cut-first-edge)
     - none yet
     - pending: static_phase_error_mismatch, static_phase_error_mismatch_600, gain_mismatch
       (signoff/pending)
   * - R38 the nominal offset is over its allocation at ss
     - medium
     - not built: comes with the fourth cut's pump
     - none yet; the loop bench's static_phase_error at ss in CI is the figure to watch
     - pending: with the fourth cut's pump
   * - R39 the loop bench stops at tt and -40 C
     - high
     - the pump window's supply ramp in 100 segments of 0.5 ns, each a breakpoint (the 2 ns segments
       stopped on the DN enable NAND's stack node; failure note pump-window-cold-stack)
     - the loop bench at tt and -40 C, the crossing X4 (runs/crossings.md, its record of X4: python -m
       cieda.crossings --only X4 loop --cores 1 on commit efb5a34, 2026-12-23, 491 s of core): static
       phase error -1.37 ps, period jitter 1.67 ps, duty 50.06 %, G 0.177, lock_pairs 4; locked there
       since the accept window's redraw (its later record of X1 and X4, commit aaab1a3: locked 1,
       static phase error 1.36 ps)
     - fixed
   * - R40 a 'tool:' row with no own check in its place
     - medium
     - the vwin and refdet decks, unchanged, as the command benches vwin_command and refdet_command
       on signoff's header and netlist, run by the crossings script where a point scales a passive
     - runs/crossings.md, its record of X3 (python -m cieda.crossings --only X3 vwin refdet on commit
       6f8dab8, 2026-12-23): accept margins 63.95 to 92.53 mV low and 24.17 to 31.70 mV high,
       refdet_fall_ns 5.44 to 8.15 ns, all met
     - fixed; crossing_x3_decks stays a 'tool:' row with the own check named
   * - R41 the loop gain on a mismatched die also follows the bias block
     - high
     - the bias block's Iunit sink in 14 series segments, each twice a first-cut segment as one-fin
       lines, and vwin's copy of it the same: Iunit within 0.4 % of the seven-segment sink over
       vctl 0.18 to 0.60 V at every corner, the comparators' thresholds within 0.4 mV
     - the sink alone over 100 fixed seeds, DC points that a ramped-supply transient matched at each
       corner (outside signoff, 2026-12-23): Iunit sigma 0.7 to 1.25 % against 1.8 to 2.9 %;
       gain_mismatch's figures in CI stay set by the first-cut pump's mirrors
     - sink fixed; gain_mismatch pending with the fourth cut's pump
   * - R42 a drain-switched array rebuilds its channel from vctl at every pulse
     - high
     - not built: steered legs into a node held at vctl (the draft of R37 has them; not measured)
     - none yet
     - pending: with the fourth cut's pump
   * - R43 the array diodes move the self-biased Iunit
     - high
     - not built: the draft of R37 keeps a degenerated diode on iref at the first cut's drain voltage
       and feeds the arrays from a copy; not measured
     - none yet
     - pending: with the fourth cut's pump
   * - R44 the UP array's knee lowers the pump's window top
     - medium
     - not built
     - none yet
     - pending: with the fourth cut's pump
   * - R45 the arrays' gate load slows the bias nodes
     - medium
     - not built; with today's pump the 14-segment sink moves iref's time constant after a 10 mV
       vctl step from 2.51 to 2.76 ns (tt), 5.11 to 5.36 (ss), 1.81 to 1.91 (ff), 1.26 to 1.51
       (ff_cold) (transients outside signoff, 2026-12-23)
     - none yet for the arrays
     - pending: with the fourth cut's pump
   * - R46 the cost lands on every pump deck
     - medium
     - not built: the shares stay those of the first-cut pump
     - .ci/run's processor time (the recorded run)
     - pending: with the fourth cut's pump
   * - R47 a larger C_F outruns RESET's precharge
     - medium
     - not built: C_F stays 0.7 pF
     - none yet
     - pending: with the fourth cut's pump, if C_F grows
   * - R48 thirty seeds and 5 uA understate the ratio's sigma
     - medium
     - not built: the sizing deck of at least 100 seeds at each corner's least Iunit comes with the
       arrays
     - none yet
     - pending: with the fourth cut's pump
   * - case 1: bands rejected in COARSE block the step FINE needs
     - high
     - only a FINE step marks a band rejected
     - seq bench in CI: ``band_search_coarse_rejection``
     - fixed
   * - case 2: no signal tells the logic where the accept window is
     - medium
     - inner comparators vih and vil; accept and count lock only inside them
     - vwin bench (a plain deck) in CI, every corner: ``accept_margin_low``, ``accept_margin_high``;
       seq bench auto cases; the fault vwin_vil_tap is caught by ``accept_margin_low``
     - fixed; the drift over temperature is the next row's
   * - drift: a band locked at 25 C lost lock at 125 C
     - high
     - vil and vlo from a string, vih rising with temperature by its pair's fin ratio (failure
       note vwin-drift-window)
     - model bench in CI, every corner: ``drift_margin``
     - fixed
   * - drift: low resistors on a slow die raised vih, a band locked cold lost lock hot
     - high
     - vih's threshold a tap of the vil and vlo string, its pair 16:1 (failure note
       vwin-drift-resistor-spread)
     - drift bench at X3's points, the crossings' record: ``drift_ends_margin_mv``
     - fixed
   * - manual and hold mode failed in a band auto mode keeps as it stands
     - medium
     - they never step; a lock point in a margin zone is kept as it stands (failure note
       logic-manual-hold-margin-zone)
     - logic bench in CI: cases ``manual_end_low``, ``hold_end_low``
     - fixed
   * - case 3: static phase error runs can end before the error settles
     - medium
     - runs sized by count from the loop gain; the bench prints ``settled``; in the two runs the
       static phase error is the transistors' offset of zero net charge, read from the correction
       itself (each cycle's vctl change against its error), not from an error still on its way
     - loop and loop600 in CI, every corner: ``loop_settled``, ``loop600_settled``
     - fixed
   * - case 4: static phase error never run under mismatch
     - high
     - fixed-seed mismatch run of the pump's mirrors, the pfd and the tap buffers at held vctl
     - spe_mismatch bench in CI, every corner (as R16)
     - built; the row is missed (R16)
   * - cfg_lockcnt 0 to 2: FINE judged on samples of the band before
     - medium
     - judged on samples of the present band; a search's outside count has a floor (next row)
       (failure note logic-lockcnt-stale-samples)
     - logic bench at tt: case ``lockcnt0_1g2``
     - fixed
   * - cfg_lockcnt under 16 off 50 % duty: locked or stepped on the slew from the coarse point
     - medium
     - a search's lock and outside counts at least 16 (failure note logic-lockcnt-slew-lock)
     - logic bench at tt: ``lockcnt0_1g15_d59``; at ss (signoff sim): ``lockcnt0_1g0_d60``
     - fixed
