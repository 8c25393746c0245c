# Behavioural models: no operating point (singular matrix)

Found: the preset deck of loop_beh (seven behavioural lines at held vctl values, tt, outside signoff)
and the first loop deck, 2026-12-20: "singular matrix: check node t0_1" (also clk_l, the
refdet timer, the buffer's edge node); ngspice fell back to gmin stepping and a transient
operating point, and cieda.spice.run rightly refused the log.

Cause: three kinds of node had no conductance at the starting point. Outputs split into a
pull-up and a pull-down source with max(x, 0) have zero slope when balanced; limited ramps and
edges (tanh) have zero slope far past their knee, where Newton's first guess puts them; state
nodes that hold (a flip-flop's slave with its clock low) are fed by nothing but a capacitor.

Fix: outputs are ideal copies of their edge node (a VCVS; the models draw no supply current,
which also leaves the supply current of a mixed run to the transistor blocks); every limiter is
tanh(x) + 1e-4 x, a slight slope past the knee (0.25 % on the ramp's slope, taken up in the
stage's fixed delay dl_dsh); every node fed only by limiters or holding state has 1 Gohm to vss
(1 us with its 1 fF, nothing on a cycle). The operating point of the all-behavioural preset and
loop decks now converges (one dynamic gmin stepping, no singular matrix). The loop and preset
decks still start as a power-up from 0 V (uic): with the transistor pump swapped in, the loop's
operating point failed on the pump's switched-off stacks (gmin and source stepping both failed),
as the detectors' designers found for their own decks.
