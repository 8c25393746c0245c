# Behavioural models: edge times fell on the 1 ps time grid

Found: first closed loop on behavioural blocks (hold mode, 1.2 GHz, band 3, +30 ps preset, tt,
outside signoff in a scratch folder), 2026-12-20. The phase error after arm fell in steps (17, 14, 14,
14, 9, 7.75, 6, 6, 6, 6, 6, 4 ps) and every UP and DN width was a whole number of picoseconds.

Cause: the models' thresholds were far sharper than the time step. An input threshold 2 mV wide
is crossed by a 20 ps edge in 0.1 ps, so the flip-flops' and the stages' state flipped inside
one 1 ps step and the trapezoidal rule placed the event on the grid; the charge each pulse gave
the pump moved only in 1 ps quanta, and the loop stalled between them. The step never shrank
because the internal 1 fF nodes hold less charge than ngspice's chgtol (1e-14 C), so its local
error control never acted on them.

Fix: every transition now spans several steps: input thresholds 30 mV wide (a 20 ps edge
crosses one in about 3 ps), state nodes with a 3 ps time constant and thresholds 0.1 of their
swing, ramp-node thresholds 0.03 (about 4 ps), the stage's ramp comparator 5 mV (3 to 6 ps).
A detector deck run outside signoff now gives UP minus DN widths of 30.27 and 30.70 ps for errors of 30.3
and 30.7 ps, and the loop's error decays smoothly (G about 0.14 a cycle) to 0.04 ps.
