# loop: the off legs' mirror sources started near 0 V and drew charge from vctl

Runs: the loop600 bench at ss, the transistor run started at the pump's zero-charge error with vctl
and the pump's gates clamped through the power-up (signoff sim, 2026-12-22), and its deck rerun
outside signoff with every cpump node probed, then with the current into each block's vctl pin
probed (0 V sources in the deck's copy of the top).

What happened. The zero-charge fit missed 5 % of its span (11.8 uV rms) and read the offset at
+0.72 ps. Outside the pump's pulses vctl fell 41 uV a pair at first, 2 uV ten pairs later: a charge
that followed no phase error. The current into cpump's vctl pin outside its pulses carried it
(0.036 fC a pair at first); the line, the bias block, the filter and the comparators carried none.

Cause. The mirror sources of the legs that the code leaves off (u2s and d2s at code 1) and of the
coarse leg (dcs) are held only by 1 Gohm to vctl (design failure note pump-floating-leg). The
operating point puts them at vctl, and the loop deck sets them there (.ic), but under uic a node's
device capacitance starts with no charge: they started at 45 to 60 mV and climbed back through
1 Gohm and their mirrors over tens of ns (u2s from 61 mV at 0 ns to 172 mV at 4.8 ns and 377 mV at
22 ns), drawing that charge from vctl.

Fix. Those nodes are clamped at their operating point with vctl through the power-up
(cieda.loopbench.floating_nodes, by the run's code); the on legs' sources, which every pulse
recharges, are left free.
