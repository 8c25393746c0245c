# loop: the transistor loop stops with "Timestep too small" at ff_cold after arm

Runs: .ci/run on clean clones of commits fb07a9c, d62af91 and 0b968e1, 2026-12-21 (the loop bench
at ff_cold: band 4, code 0, vctl0 0.400463 V, 65 reference cycles at 1.2 GHz, 2 ps maximum step);
the same deck rebuilt outside signoff by cieda.loopdeck.build from the loop bench's header and
netlist (runs r20 a0 to a8, one change each), and tt decks at 0.9 GHz and at 1.2 GHz with 40 and
60 % duty (runs r20 b09, b12d40, b12d60), 2026-12-21.

What happened. All three CI runs stopped at 15.6037 ns ("Timestep too small; timestep = 2.5e-24:
cause unrecorded"), reference cycle 18.72, a cycle after arm rose (14.67 ns). The reported step is
the smallest step divided by 8: the step after the last accepted point failed at every size. Every
accepted step before it was the 2 ps maximum: at these node charges (fF) the default charge
tolerance (1e-14 C) leaves the truncation-error control idle, so the 2 ps limit alone sets the
step through every edge.

The rebuilt deck stops at the same instant to the picosecond (run a0), so the stop is the deck's.
One change at a time, on that deck:

| run | change | stop |
|---|---|---|
| a0 | none | 15.6037 ns |
| a1 | reference from a smooth source with no breakpoints (tanh-sharpened sine, same edges) | 18.0977 ns |
| a2 | 1 kohm between each dac_bridge output and its net | 15.6037 ns |
| a3 | no logic and no XSPICE element at all (its outputs as sources) | 15.6037 ns, "trouble with node xdrv.a" |
| a4 | a wire capacitor (cwire) on the driver's first gate, xdrv.a | 15.6037 ns |
| k1 | KLU in place of the sparse solver | 15.6037 ns |
| a7 | 1 ps maximum step | none to 16.3 ns (run stopped there on purpose) |
| a8 | charge tolerance 1e-16 C (2 ps maximum step) | unfinished: no stop after 14.7 min of core (a0 stopped after 7.2), its position unknown |

Earlier runs of the same deck cut to 30 cycles stopped at 17.266 ns (rshunt 1e12), 18.931 ns
(gear) and 22.258 ns (1.9 ps steps). Every stop lies 0.60 ns into a reference cycle.

What it is not. Not the reference's pulse breakpoints (a1 stops without them, at the same phase of
its cycle), not the bridges or the logic (a2 unchanged; a3, with no XSPICE element, stops at the
same femtosecond), not the solver (k1), not the driver's input node (a4: xdrv.a is only the first
free node that ngspice checks, named when the whole solution fails). At the tt points of the
design review R20 (0.9 GHz; 1.2 GHz at 40 and 60 % duty), these decks ran 20 cycles through
(b09, b12d40, b12d60, about 20 s of core a cycle at 2 ps); the stops recorded in R20 were not
reproduced from this deck, so they are not shown to share this cause.

Where it is. At 0.60 ns into the cycle the pfd resets: up and dn overshoot to 0.76 V (vdd 0.735 V),
and in the pump, db0 rises 0.46 V in two 2 ps steps; the node d0a, between Nd0b and Nd0a with one
1-fin keeper and a cwire, is kicked to 0.836 V, 100 mV above the supply, and falls 0.41 V in the
next step (first time in the run, cycle 18), after which no step of any size is accepted (a6,
every node saved). With 1 ps steps the same instant passes (a7). The stop comes where a 2 ps step
with an idle truncation control is too coarse for the pump's switching at ff_cold, the fastest
corner.

Fix. The loop deck sets chgtol = 1e-17 C (cieda.loopdeck CHGTOL), under the nodes' charges, so
that the truncation control shortens the step through the pump's edges. Shown on the loop bench's
two-run transistor deck at ff_cold (band 4, code 0, 14 reference cycles; it had stopped at 6.42 ns,
"trouble with node xdrv.a", in signoff sim of the loop bench, 2026-12-21), rerun outside signoff
once with chgtol 1e-16 at 2 ps and once with 1 ps steps: both ran through, their phase errors a
cycle agree within 0.1 ps (9.56, 8.71 ... 5.07 against 9.46, 8.67 ... 5.00 ps), at 28 and 45 s of
core a cycle. With 1e-16 the loop600 bench's transistor run at ff_cold (band 7, 600 MHz) still
stopped, at 9.435 ns (.ci/run on a clean clone of commit ba3efb3, 2026-12-21); its deck rerun
outside signoff ran through with chgtol 1e-17 (799 s of core) and with 1e-16 and trtol 1 (871 s),
so the deck takes 1e-17. Should a run still stop, the loop bench reruns it once at 1 ps steps
(cieda.loopbench, transistors_in_lock) and says so in its log.
