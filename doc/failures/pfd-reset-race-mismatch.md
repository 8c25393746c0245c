# pfd: a short reset raced the flip-flop's master on a mismatched die at ss

Run: the spe_mismatch bench through signoff sim at ss on the second-cut pfd (reset overlap 20.4 ps at
ss, 28.9 before), tap buffers and window comparators, first-cut pump, 2026-12-22; then seed 13's
offset deck by hand in its run folder with the DN and UP nodes written out.

What happened: seed 13's net charge fell as tap 8 came later, over -/+ 4 ps and over -/+ 20 ps, at
1.2 GHz and at 600 MHz, so the bench found no zero of net charge (999 ps). The waveform: DN rose on
tap 8, was reset with UP 24 ps later, and rose again 38 ps after rst fell, with no clock edge, so
DN stayed high for the next cycle. Drawn one group at a time the same seed gave 1.7 (pump), 0.3
(pfd) and 0.7 ps (buffers): the failure needs the pfd's own draws on that die.

Cause: the flip-flop (dffr's circuit, written out in the pfd) clears its master only through the
keeper NOR and the keeper gate, both one-fin single devices (NN6d drew -29 mV, NN7d -24 mV on that
die): rst to f, f to the master node a through the keeper gate, a to b. With the second cut's
faster reset (the overlap cut) the rst pulse ended before a had fallen; with ck still high the
slave passed the master's 1 again, and q rose.

Fix: a two-device stack on each master node, rst over ckd (one-fin, m = 2 each), which pulls the
master low while rst is high and ck is high, when the input gate is off (no fight with it). Seed
13's deck with the stack added (its other draws kept, the stack undrawn) gave single UP and DN
pulses in every pair.

Not landed: the second-cut pfd that carries this fix went back to the first cut's circuit (failure
note pfd-overlap-cut, its second addendum), so the product's pfd is the first cut's dffr-based one,
which met no such race on the bench's 20 seeds at ss with the first cut's draws.
