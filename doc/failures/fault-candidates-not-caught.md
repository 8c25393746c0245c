# faults: two planted slips that no row caught where they were meant to be caught

Runs: signoff sim of the flow bench and of the model bench at ss and -40 C in patched copies of
the tree (2026-12-21), while choosing the layout fault and the fault that moves a row of the model.

What happened.
- Layout: flow/config.mk without `CORNERS = slow fast`, so that repair sees the slow corner only.
  The routed block still met every timing row: setup slack 0.0277 / 0.1076 ns and hold slack
  0.0383 / 0.0165 ns at slow / fast, no violation.
- Model: the pump's base-leg mirrors at 48 fins instead of 24 (the earlier fault of the pump),
  tried on the row loop_gain_slow_cold (model bench at ss and -40 C, one corner) so that the fault
  check costs one model run: g_max rose from 0.201 to 0.244, under the 0.26 limit.

Cause. The logic has tens of ps of hold slack at the fast corner with the slow-only repair, so the
slip is latent rather than broken at this size of block; and one unit more of pump current moves
the largest G by a fifth at that corner, while the row has a third of margin. Neither fault was
weakened into the design to be caught.

Fix. Slips that the rows do see were planted instead: the SDC taking the reference range's low end
for clk_l's period (flow_period: 6.666 ns against at most 3.334) and the filter capacitor at half
its value (loop_gain_slow_cold: 0.402 against 0.26). The pump patch left the list: the row that
catches it, loop_bandwidth at ff_cold, would run the model bench at every corner in CI.
