# spe_mismatch: one drawn seed stops at t = 0 under KLU

Seen on 2026-12-22 in the signoff run of commit 94cdb90. spe_mismatch at tt stopped on seed 12
at the 600 MHz point: "Timestep too small; time = 8.2e-15", at 2 ps and again at 1 ps. That left
static_phase_error_mismatch at tt with no value.

Cause: the solver's path at the first step for that seed's draw. The same deck, with the same
draws, runs through with ngspice's other sparse solver.

Fix (benches/spe_mismatch.py): a run that stops so at 1 ps runs once more with the other solver,
and the log names it (NAME_solver). The point is unique, so the solver moves no result.
