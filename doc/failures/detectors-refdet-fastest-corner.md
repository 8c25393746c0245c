# refdet: the timer was sized at the wrong fastest corner

Found: detectors bench, ff_cold, 2026-12-20 (refdet_fall_ns = 3.09 ns, under the 3.3 ns wanted).

Cause: the timer capacitor was scaled up from the first runs at ff (125 C), taken as the fastest
corner for refdet. Its current comes from PMOS at full gate drive, which are fastest cold (the
temperature inversion noted for this kit); ff_cold, which had not run yet (its
operating point failed first: the note on refdet's floating stack), was faster still.

Fix: ctimer 165 fF to 195 fF (x cap_scale): refdet_fall_ns 3.66 ns at ff_cold, 4.25 ns at ff,
6.75 ns at tt and 12.1 ns at ss. The fastest corner for refdet is ff_cold.
