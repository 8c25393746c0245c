# loop: the transistor loop stops with "Timestep too small" at ff_cold after arm

Runs: .ci/run on a clean clone of commit fb07a9c, 2026-12-21 (the loop bench at ff_cold, band 4,
code 0); the same deck cut to 20 and 30 reference cycles, rerun outside signoff with one change at
a time, 2026-12-21.

What happened. The loop bench's deck at ff_cold stopped at 15.6037 ns ("Timestep too small;
timestep = 2.5e-24: cause unrecorded"), a cycle after arm rose (14.7 ns). It is the deck's own
failure, not a run's accident, and not the step's: cut to 30 cycles it stopped at 17.266 ns with
2 ps steps (with rshunt = 1e12 added), at 18.931 ns with method=gear, and at 22.258 ns with 1.9 ps
steps. Every stop lies about 0.60 ns into an even reference cycle: a two-cycle pattern, as clk_l
(the reference over 4, from the transistor divider) makes an edge every two cycles and the
logic's d_cosim samples its inputs there. That the stop comes with clk_l's edge is the suspicion;
clk_l was not probed in these runs.
At tt, ss and ff the same bench ran through (the CI run above). The loop had not been run at
ff_cold since the pump became self-biased and the reference gained its driver.

Not fixed here: the loop rows at ff_cold stay on signoff/pending with this reason. The next
issue's R20 (a deck that stops away from its point) takes up the cause.
