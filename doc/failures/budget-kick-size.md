# budget: kicks of 0.05 fC were past linear on the starved nodes

Seen: budget bench, ss, 2026-12-21 (signoff sim). Kicks of 0.05 fC on S1's m and n1 moved tap 2's
rise by up to 2.2 ps, and the same kick at -q read 8.5 % (m) and 9 % (n1) less than at +q; on the
output path 0.1 fC moved clk4x by up to 2.7 ps.

Cause: the starved nodes switch on about 25 to 30 uA at ss (Gamma up to 44 ps/fC), so 0.05 fC is
up to 2 ps of their edge and a tenth of their swing: the edge's slope changes over the shift.

Fix: 0.025 fC on the line's nodes and 0.05 fC on the output path's (benches/budget.py, Q_LINE,
Q_OUT): +q and -q then agree within 3.2 % on m and 1.6 % on n1, and within 19 % on the XOR's
output, kicked 5.5 ps after its crossing where Gamma falls steeply and the kick's own shift moves
the point it samples (budget bench, ss). Each kicked run is read against a zero-charge twin with
the same breakpoints and steps, which resolves 0.01 ps, a hundredth of these shifts. The bench
prints isf_linearity_pct and stops above 30 %.
