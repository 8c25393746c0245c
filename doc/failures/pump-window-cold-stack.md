# pump window: at tt and -40 C the supply ramp stopped on the DN enable NAND's stack node

Runs: `signoff sim signoff/cieda.toml line --corner tt --at temp=-40` on commit 4773fbd (the
first-cut pump), and its pump window deck (cieda.pumpwindow) rerun by hand with the supply's ramp
in 100 and 250 segments, 2026-12-23; then the line bench at tt and the loop bench at tt and -40 C
with 100 segments.

What happened: the window deck stopped with "Timestep too small" 14.9 ns into the 50 ns supply
ramp, at node xpw_cpu0.xe1.mid: the stack node of the DN enable NAND of the UP-on pump at code 0,
whose lower device (gate i0, low) is off. So the line, model and loop benches stop at their
first deck there (the design review R39); ss and ff at -40 C run. With the ramp in 100 segments
(a breakpoint every 0.5 ns) the deck ran in 7.8 s of core, and in 250 segments in 14 s.

Cause: the stack node sits behind an off device, held by its own capacitance and the models'
small leakage, which is least cold; while the supply rises a 2 ns step moves the gates around it
faster than Newton settles that node at the default tolerances (known-here, "A nearly floating
node").

Fix: the supply rises in 100 segments of 0.5 ns (cieda.pumpwindow.SUPPLY_SEGMENTS), each corner a
breakpoint that holds the step short while the nodes leave 0 V. The line bench at tt read its
recorded figures (range_low 1.0339, range_high 9.982 GHz, band_overlap 53.18 %, window 0.18433
to 0.56408 V). The loop bench at tt and -40 C then ran through (437 s of core): static phase
error -1.30 ps, the whole loop 0.21 ps from its block deck, period jitter 1.59 ps, duty 50.06 %,
but locked 0 and lock_pairs 1. Its 1.2 GHz lock point lies in band 1 at 0.3536 V, and the window
comparators at tt and -40 C read vil 0.3539 V (vwin bench, signoff sim at tt temp=-40): the lock
point lies 0.3 mV under the accept window, so hold mode never counts lock. That is the design
review R30's case (failure note line-n6-cold-slow-vil, at ss and -40 C), for the window
detector's third cut.

Seen again at the crossing X4 (typical and cold: tt at -40 C; the crossings' record, its later
record "X4; loop", on commit efb5a34, which carries the bias's 14-segment Iunit sink that the run
above did not): the loop bench ran through (491 s of core), static phase error -1.37 ps, period
jitter 1.67 ps, duty 50.06 %, lock_pairs 4 (the run above read 1), but locked 0. The fit put the
1.2 GHz lock point in band 1 at 0.3537 V; the vwin bench at tt and -40 C on the same circuits
(signoff sim, 2026-12-23) read vil 0.3543 V, so the lock point lies 0.6 mV under the accept
window. Same cause and the same fix: the window detector's third cut (the design review R30).
