# Review table

Each finding of the design review of the plan (R1 to R12), and each case of the plan's second
review (read from the plan and the specification, nothing simulated; cases 1 to 4), with the
test or run that shows its fix, or 'pending' and why. A run is named by its bench and corner;
"CI" is `signoff run signoff/cieda.toml` as `.ci/run` makes it on a clean clone, whose figures
the README's results table gives.

## Design review of the plan

| finding | fix in the design | shown by | status |
|---|---|---|---|
| R1 the transistor loop run could never lock or arm | arm rises on entry to FINE in hold mode; cfg_lockcnt is a register, reset value 32, which the loop bench writes as 4; hold mode's RESET keeps the preset vctl (no precharge, two logic cycles) | loop bench at tt, ss, ff and ff_cold in CI: rows `locked` and `loop_settled`; the bench prints `arm_cycle` (arm at reference cycle 17.6) and exits non-zero if arm never rose; the seq bench's four "hold" cases (RESET with no precharge, fine_en and arm as RESET ends, registers, locked with no COARSE) | fixed: the transistor loop arms and locks within its run at every corner |
| R2 the DJ budget left out the static phase error | DJ and static phase error are read from the same run and window | loop bench in CI: `djpp_ps` and `spe_ps` from one transient, rows `period_jitter_dj` and `static_phase_error` | fixed |
| R3 filter leakage allowance | leakage at most 0.06 % / 0.03 % of the least Icp at 125 C | pump bench in CI at every corner: `leak_ps_1g2`, `leak_ps_600` (phase error that the leakage costs) | fixed for 1.2 GHz and 600 MHz in the block bench; the loop600 run that shows it closed-loop is pending |
| R4 static phase error checked only at 1.2 GHz | bench loop600 in the slowest band that holds 600 MHz | rows `locked_600`, `static_phase_error_600` | pending: loop600 is not built yet (signoff/pending) |
| R5 band search read vctl from elapsed time | vwin window comparators on vctl; decisions by vhi, vlo, early; a band whose neighbour FINE rejected is accepted as it stands | seq bench cases (auto searches at 0.6, 0.9, 1.2 GHz; out of range both ways); row `band_overlap` (line bench in CI) | partly: the model's cold starts that the finding names are pending (model bench not built yet) |
| R6 duty away from 50 % put the lock outside the band | band judged at the fine lock point, not in COARSE | seq bench cases at 40 and 60 % duty | partly: model cold starts pending (model bench not built yet) |
| R7 a stopped reference hung the loop | DN legs cut off at vlo; en low clears the PFD; div4 from the reference; refdet resets the logic asynchronously | detectors bench (refdet at every corner, signoff sim while designing; no row uses it, so CI does not run it); seq bench's three "ref" cases | partly: the model's reference-stop case is pending (model bench not built yet) |
| R8 harmonic false lock | harmonic check in cdet, part of win_ok | detectors bench (harmonic case at 2 T, signoff sim while designing; not run in CI) | partly: the model and logic-bench steps are pending (not built yet) |
| R9 loop gain above fref/20 | G = gain_pfd x Icp x K_line / C_F kept in 0.03 to 0.26 by the pump code | loop bench in CI: `loop_gain` measured from the error's decay (0.109 to 0.253 over the corners); row `loop_bandwidth` | partly: the row is pending (model bench not built yet) |
| R10 quadrature sign left to power-up | both combiners held low while arm is low | loop bench in CI at every corner: row `quadrature_order` (`quad_lag_ps`, c2q after c2i by T/8 = 104 ps; the wrong order reads 313 ps) | fixed |
| R11 tap spacing under mismatch budgeted from full drive | delay-setting devices at low gm/Id, split into instances | mismatch bench at tt in CI: row `tap_spacing` (`tap_rms_ps`, 20 seeds, 15 mV) | met at 4 ps; the 2 ps design goal is not |
| R12 arm timing margin | arm from a flop on clk_l; output delay bounded in the flow's SDC, the budget counted from tap 0's edge (see the failure note on the arm budget) | flow bench in CI: rows `flow_setup_slow`, `flow_hold_slow`, `flow_setup_fast`, `flow_hold_fast` | fixed |

## Second review of the plan

Every case held for the plan as it was written.

| case | what held for the plan | fix | shown by | status |
|---|---|---|---|---|
| 1 bands rejected in COARSE block the step that FINE needs | a band rejected as too slow or too fast in COARSE counted as rejected, so FINE accepted a band whose lock point lay outside the window, with neither LOCKED nor cal_fail | only a FINE step marks a band rejected; a COARSE outcome steps without marking | seq bench case "auto: COARSE rejection does not block FINE" (60 % duty, band 3 rejected in COARSE and taken back by FINE); row `band_search_coarse_rejection` | fixed |
| 2 no signal tells the logic where the accept window is | vwin gave only vhi and vlo, so a band was accepted up to the window's edge and lost lock as the die warmed | vwin has inner comparators vih and vil; the logic accepts a band and counts lock only inside them, and keeps vhi and vlo for the pump cut-off and loss of lock | pump bench in CI at every corner: rows `accept_margin_low`, `accept_margin_high` (vil - vlo, vhi - vih); seq bench auto cases | fixed; the 20 mV floor of those rows is a first cut, the drift over temperature not yet measured |
| 3 static phase error runs can end before the error has settled | runs of a fixed length read a mean that still carried the preset's decay | the loop bench sizes its run by count from the loop gain and prints `settled` (drift a cycle over the window / G under 0.5 ps) | loop bench in CI at every corner: row `loop_settled` | fixed for the 1.2 GHz loop; loop600 is not built yet and carries the same rule (signoff/pending) |
| 4 static phase error never budgeted or run under mismatch | only tap spacing had a mismatch run | a fixed-seed mismatch run of the pump's mirrors, pfd and tap buffers at held vctl, the offset of zero net charge held to 6 ps (the rule is in the mismatch bench's description) | - | pending: not built yet (spe_mismatch in signoff/pending) |
