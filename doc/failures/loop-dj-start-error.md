# loop: period jitter read on the start error, not at lock

Runs: .ci/run on clean clones of commits c185baf to a0caffa (the loop and loop600 benches, two-run
form), and the loop bench outside CI, 2026-12-21 (the design review R24).

What happened. period_jitter_dj read 5.4 to 7.9 ps at 1.2 GHz and 9.5 to 11.9 ps at 600 MHz, against
1.75 to 2.54 ps in the settled single runs of the first loop, and 8.9 ps at 0.7 GHz against the row's
10. The transistor run's first pair read 4.9 to 13.3 ps of error where it was meant to start 2 ps
late of the model's settled error.

Cause. Two, adding up. The deck powers the line up from 0 V (uic), and the starve devices' gates pull
charge out of vctl as the line's nodes come up: vctl sagged 1.5 to 1.8 mV before the detector was
enabled, 4.5 to 8.4 ps of tap 8 at K_line's 2,800 to 5,200 ps/V. And the run was meant to start 2 ps
off lock anyway, at gains of 0.055 to 0.15 a cycle, so no pair of its ten came within 1 ps of the
fixed point at ss; with tap 8 off by e, one 4x period carries e whole (R2), and the jitter read over
the whole run was the start error's.

Fix (cieda.loopbench, cieda.loopdeck). vctl is clamped at its preset through the line's power-up and
released before the measured pairs (preset_clamp_lines): the first pair now reads within 0.05 to 0.45
ps of the intended start (signoff sim of loop and loop600 at four corners, 2026-12-21). The run starts
at the pump's zero-charge error at the lock point (cieda.pumppoint) rather than a step away, holds it
for LOCK_PAIRS pairs, and period jitter, duty, the count, quadrature and power are read over the
pairs within 1 ps of the zero-charge offset; the whole run's jitter and duty are printed beside them.
The correction and the offset come from a step of the reference's period after those pairs
(failure note loop-small-step-fit).
