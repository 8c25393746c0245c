# pump: a refit at the 600 MHz lock point stopped on its linearity check

Runs: the loop600 bench at tt (signoff sim, 2026-12-21), with the pump refitted at the band's lock
point (vctl 0.357 V, pairs at 600 MHz) for the model and the transistor run's start.

What happened. The refit stopped: "the pump's net charge departs from its line by 10.2 % of the
charge at the largest error (> 10 %)". At code 0 the charge a pair was +0.0362 fC at +3 ps, -0.0096
at 0 and -0.0432 at -3 ps: 0.0153 fC a ps of late tap 8 and 0.0112 a ps of early.

Cause. The pump's charge bends about zero error at some codes and lock points (UP and DN of one leg a
side differ in how they rise), which the fit's check (cieda.modelfit.LINEARITY, for the model's
linear pump) rejects; the least-squares line's zero then lies 0.2 ps off the charge's crossing.

Fix. cieda.pumppoint measures the pump at the lock point and code on the fit's pairs (1.2 GHz), reads
the zero-charge error where the charge through the pairs crosses zero, and reports the bend instead
of stopping on it (9.2 % at that point, 1.6 to 6.0 % elsewhere); the model takes its slope.
