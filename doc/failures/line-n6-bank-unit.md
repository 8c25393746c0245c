# line: at N = 6 the slow bands' lock points fall onto vil

Seen on 2026-12-22, in the line's second cut (the design review R25, R26), by `signoff sim` of
the model bench at ff_cold on the working tree that carried the new sizes.

What failed, with every capacitor of dl_stage at six times the first cut's (cf 8.4 fF, cu 6.6 fF):
- The cold start at 0.75 GHz, ff_cold, did not lock within 1100 reference cycles. lock_time read
  1100 cycles against 1000; the first cut's run of commit 4aa6133 read 767 cycles.
- The search found band 5's lock point under vlo, and band 6's at 0.337 V, under vil (0.367 V).
  Band 7 took vctl to 0.367 V, on vil itself. There vil chattered, and lock never counted.

Cause: the wire loads (0.15 fF a node) stay as they are while the stages' own capacitance grows
six times, so at N times every capacitor the line runs about 10 % faster at a given vctl. Each
lock point moves down by about 29 mV: at 1.2 GHz, tt, from 0.3725 V to 0.3438 V. At the top of the
window that is the fix the design review R26 asks for. At the bottom it leaves the slowest bands'
lock points at or under vil.

Fix: cf stays at six times the first cut's (8.4 fF), so band 0 keeps the margin under vih at ss.
The bank unit cu goes to 7.6 fF, 6.9 times the first cut's, so the slow bands' lock points move
back up into the accept window.

A second fault showed with it. With cu at 7.6 fF, the model's fit stopped at ff_cold: "band 1: the
fitted 8d rises with vctl somewhere in the window".
- Band 0's first two points read 501.1 and 500.7 ps. The second point's chain run had taken a
  3 ps step; at 1 ps the same deck reads 494.6 ps.
- A step of d / 18 was too coarse for the second cut's fast stages.
- Fix: the chain runs' step is d / 24 (cieda.modelfit LINE_STEPS), which runs those points at
  2 ps or finer.
