# model: band 0 read out of order at ff_cold at a 4 ps step

Seen: modelfit bench (cieda.modelfit), ff_cold, 2026-12-21. Band 0's chain points at 0.521 and
0.570 V read 8d = 296 and 298 ps, so 8d rose with vctl and fit() stopped; six of its ten points
had also stopped with "timestep too small" at 4 ps and been run again at 1 ps.

Cause: the chain runs at a 4 ps largest step to fit the fit's core budget (checked at tt and ss,
within 0.15 % of 1 ps on every window-edge point). At ff_cold band 0's stage delay is 37 ps, so
4 ps is a ninth of it: rerun at 1 ps the two points read 301.4 and 292.4 ps. A 2 ps step reads
within 0.3 % of 1 ps there and did not stop; the half period of the stimulus (4 x the guessed d)
moved the delay by 0.01 % for guesses 15 % either side.

Fix: each chain run's largest step is its guessed d / 18 in whole ps, 1 to 4 ps; a run that
stops with "timestep too small" is run again at half its step, then at 1 ps.
