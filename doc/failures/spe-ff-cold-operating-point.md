# spe_mismatch: a drawn seed's offset deck at ff_cold found no operating point with either solver

Run: the spe_mismatch bench through signoff sim at ff_cold on the second cut's tap buffers and
window comparators (first-cut pump and pfd), 2026-12-22.

What happened: seed 7's offset deck (tap buffers, pfd, pump and bias block, every device drawn; one
draw of 15 mV / sqrt(N) a line) stopped at its operating point with KLU, and again with SPARSE
("Transient op failed, timestep too small; trouble with node xcore.xtb0.y"), so the bench stopped
at ff_cold. The bench's retry with the other solver (design failure note pump-static-convergence)
had carried seeds 8 and 17 before.

Cause: at -40 C the OSDI devices' operating point is found, or not, by the solver's path; the node
named is a tap buffer's middle node, far from any floating leg.

Fix: a third try with rshunt from every node to ground: at 1e12 ohm seed 7's deck solved and ran to
its end (ngspice by hand in the run folder, with 1e12 and 1e10), but with the second-cut pfd seed
1's deck then failed KLU, SPARSE and rshunt 1e12 (and SPARSE with rshunt 1e12, and gear); with
rshunt 1e9 (1 nS a node: 0.4 nA at the held vctl, 0.3 aC a 1.2 GHz cycle through its source, 0.01
ps of offset at 35 aC a ps) it solved. The bench's decks now run through one helper that tries the
two solvers and then rshunt 1e9, and the window comparators' ramp does the same. The model's own
pump run of the second-cut pfd at ff_cold failed KLU and solved with SPARSE: cieda.modelfit's
block runs now try the other solver where the operating point is not found.

Since: the helper's last step is no longer rshunt 1e9. Where neither solver finds the point, the
deck starts from a ramped supply, the design review R32 (failure note gain-pump-op-n6).
