# model: the line's fit turned upward near the window's edges

Seen: modelfit bench (cieda.modelfit), tt, 2026-12-21. Each band at four points across the pump
window (its edges and a quarter in from each), fitted as the model's parameters then had it: a
cubic in ln d against vctl. Band 0's fit rose with vctl near an edge of the window, and fit()
stopped on its own check. Fourteen points of bands 0, 1 and 7 (30 mV apart) showed why: d is
flat near the window's floor (947.9 ps of 8d at 0.187 V, 936.7 at 0.217 V in band 0), falls
steeply in the middle and flattens again near the top; the least-squares cubic through all
fourteen points still missed them by 2.6 %.

Cause: the starve devices leave the fixed leg's floor near 0.25 V and the stage's own switches
limit it near full drive, an S shape that no low polynomial follows across the whole window.
The bands share that shape: band 7 over band 0 moves by 2 % across the window.

Fix: the shape comes from one band measured densely (band 0, ten points: its stages are the
fastest, so its points cost least), through a monotone piecewise cubic in ln d; every other band
is that shape times a quadratic correction in vctl fitted to its four points (cieda.modelparams
Line). Against the fourteen-point bands the fit reads d within 0.6 % and K_line within about
9 % of its largest value (worst at the floor's knee, a few % at the 1.2 GHz lock points); the
full line at the lock point checks it in every run.
