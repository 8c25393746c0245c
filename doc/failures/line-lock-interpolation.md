# line: lock point from a polynomial through distant points

Seen: line bench, ff_cold, 2026-12-20. The 1.2 GHz point came out at band 4, vctl 0.385 V from a
cubic in ln(8d) through the band's two window edges and two interior points placed at a first
estimate (0.414, 0.474 V); the full line there gave 8d = 854.7 ps, not 833.3 ps (-2.5 %). The
chain itself agreed with the full line at that vctl (106.79 against 106.8 ps a stage).

Cause: the estimate (log-linear between the window's edges) was 0.06 V off, the crossing fell
outside the interior points, and the cubic bent between 0.18 and 0.41 V.

Fix: the bench adds points at the crossing until a measured point's 8d is within 1 % of the
period, then solves a quadratic through the three points around it. The full-line check
(d8_chain_err_pct, at most 2 %) stays in the bench to catch this.
