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

Fix: a third try with rshunt = 1e12 ohm (1 pS from every node to ground, 0.7 pA at vdd against the
pump's 1 nS holds and its uA currents): the same deck then solved and ran to its end (ngspice by
hand in the run folder, with both 1e12 and 1e10). The bench's decks now run through one helper
that tries the two solvers and then rshunt, and the window comparators' ramp does the same.
