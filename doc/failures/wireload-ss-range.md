# wireload: with the wire loads doubled the line no longer reaches 1.2 GHz at ss

Runs: `make wireload` (python -m cieda.wireload, every transistor bench at cwire = 0.3 fF through
signoff sim, 2026-12-21; runs/wireload.md), its 0.15 fF figures from the CI run of commit c185baf.

What happened. At ss with 0.3 fF on every local net the line bench found no band whose 8d reaches
833 ps (1.2 GHz in, 4.8 GHz out) inside the pump's window, and the loop, loop600 and spe_mismatch
benches stopped alike at their lock point ("no band of the fitted line gives 8d = 833.3 ps inside
0.168 .. 0.514 V"). At 0.15 fF the fastest band reaches 5.24 GHz at ss, 9 % over the 4.8 GHz row;
at tt doubling the wire load moved range_high from 8.58 to 7.25 GHz (15 %), so the ss margin does
not hold it. At tt the loop and loop600 benches stopped in their fit (band 1: the fitted 8d rises
with vctl somewhere in the window), a check of the model's line fit, so those rows have no figure
there. At ff and ff_cold every loop and loop600 row held (static phase error -1.13 and +0.60 ps,
-2.45 and +0.10 ps at 600 MHz); the pump's rows and tap_spacing (2.93 ps) held at every corner.

Cause. The line's stages were sized for the 0.15 fF load: the fastest band's full-drive delay has
9 % of margin at ss, less than what a doubled wire load adds to a stage's delay.

Not mended here: the fastest band needs more drive (or less self-load) for a doubled wire load,
which moves every band's range and the code table; the row stays listed on signoff/pending
(wireload), with the fit check at tt.
