# gain: the pump deck at ss and -40 C takes the shunt with the second cut's bias block

Seen on 2026-12-22 in `.ci/run` on a clean clone of commit df726ee. The signoff run of commit
a5000cc showed it too.

What failed:
- The gain bench fits the model at ss and -40 C. Its pump deck holds four pumps, each with its
  bias block, and vctl is held. It found no operating point with KLU.
- It found none with the other sparse solver either.
- It then ran with rshunt 1e9, the fallback ladder's last step (cieda.modelfit.with_fallbacks).
- ngspice named the pump's idle-leg nodes as singular (xcp1.nd0m, xcp3.nnd).
- The fallback is silent in the row: loop_gain_slow_cold reads 0.190 on a deck whose shunt also
  draws nA from the idle legs (the design review R32).

Cause: the idle legs' nodes are held by leakage alone (known-here, "A nearly floating node").
With the first cut's bias block the solver's path happened to land there. With the bias replica
as m = 18 lines it does not.

Tried, none found the point:
- gmin and source stepping at 100 steps each;
- noopiter;
- reltol 1e-4.

Fix, not made: the pump deck run as a transient from a ramped supply with `uic`, as the design
review R32 asks, slow enough that a second rate gives the same figure. Until then the row stands
on the shunted deck, and signoff/pending lists it (shunt_gain_pump).
