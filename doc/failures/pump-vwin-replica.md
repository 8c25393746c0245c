# pump: the window comparators' lower thresholds sat 20 to 30 mV under the window at 125 C

Runs: vwin on a slow vctl ramp beside the window sub-deck, all four corners, outside signoff, 2026-12-20.

What happened, in two steps. First, the replica ratios were set the wrong way round (DN stronger
on the upper node), so the upper threshold settled at 0.24 V and the lower at 0.5 V; swapping
them put both near the edges. Second, each drift margin m was a resistor between the replica's UP
and DN devices, so the UP replica on the lower node saw vctl 60 mV higher than the DN replica; UP's
output conductance at 125 C then pulled the lower threshold 20 to 30 mV below the window's lower
edge at ss and ff.

Fix: the replica nodes have no resistor (UP and DN replicas meet on one node), and each margin is
a resistor in the source of the threshold-side input of its comparator (m = half the tail current
x R). The lower edge lies where the mismatch curve is flat, so the lower node's DN bias is set 6 %
over the pump's ratio to keep vlo at or above the window's lower edge at every corner; it costs
up to 80 mV of window at ff_cold, where the threshold sits that far inside.
