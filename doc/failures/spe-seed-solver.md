# spe_mismatch: one drawn seed stops at t = 0 under KLU

Seen on 2026-12-22 in the signoff run of commit 94cdb90. spe_mismatch at tt stopped on seed 12
at the 600 MHz point: "Timestep too small; time = 8.2e-15", at 2 ps and again at 1 ps. That left
static_phase_error_mismatch at tt with no value.

Cause: the solver's path at the first step for that seed's draw. The same deck, with the same
draws, runs through with ngspice's other sparse solver.

Fix (benches/spe_mismatch.py): a run that stops so at 1 ps runs once more with the other solver,
and the log names it (NAME_solver). The point is unique, so the solver moves no result.

## Both solvers stop (2026-12-23)

Seen in a signoff run of the whole project on a clean clone of the candidate with the pfd's second
cut: seed 6 at ff and seed 4 at ff_cold stopped at once ("timestep too small" within 0.4 ps, at the
held vctl's source) with KLU and with the other solver, and the buffers group's seed 2 at tt at
40 ps; the bench stopped. Cause: the operating point found is one the transient cannot leave. Fix
(benches/spe_mismatch.py): such a seed starts from its circuit's state after a ramped supply
(cieda.modelfit.ramped_start); run by hand on the two decks, each ran through (13 and 26 s), and in
CI on commit d93aded nine ff_cold seeds took it.
