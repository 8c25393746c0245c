# line: at the slow corner and -40 C, 1.2 GHz locks under vil

Seen on 2026-12-22 in the crossings record (`python -m cieda.crossings` on commit 94cdb90, runs/crossings.md).
The crossing X1 runs ss at -40 C, outside CI.

What failed, with the line's second cut at N = 6:
- In the model bench's cold starts, the case at 1.2 GHz and 40 % duty did not lock within 1100
  reference cycles, so lock_time read 1100 against 1000.
- The loop bench's settling run never locked.
- The fit put the 1.2 GHz lock point in band 0 at 0.351 V. The window comparators there read vil
  0.359 V and vlo 0.316 V, so the lock point lies under the accept window. Band 1 does not reach
  1.2 GHz at this crossing. No band holds 1.2 GHz inside the accept window, and the search never
  counts lock.

Cause: the second cut made band 0 faster at a given vctl on purpose (the design review R26). Its
fixed load is six times the first cut's while the wires stay at 0.15 fF. At ss and 125 C this
moves the 1.2 GHz lock point from 0.429 V to 0.353 V, 121 mV under vih. The lock point
stays near 0.35 V going cold (0.353 V at 125 C, 0.351 V at -40 C), but vil rises from 0.252 V
(the vwin bench at ss) to 0.359 V, and the lock point ends up 8 mV under it. That is the design review R30's case.

Fix, not made yet: either
- a fixed load between six and 6.9 times the first cut's, which puts the 1.2 GHz lock point at ss
  higher (not yet run: keeping it 80 mV under vih at 125 C leaves about 40 mV to move); or
- the window detector's cut (the design review R30, R34), whose thresholds come from one resistor
  string, with range read over the accept window.

Either must be judged at X1 as well as at the specification's corners. The row
static_phase_error at the specification's corners is not affected: each of them locks inside its
window (the recorded run).
