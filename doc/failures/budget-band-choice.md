# budget: the lock band at ff_cold was not the line bench's

Seen: budget bench, ff_cold, 2026-12-21 (signoff sim). The bench took band 3 for the 1.2 GHz lock
point (vctl 0.357 V, G 0.238 at code 1), where the loop bench and the model's fit lock in band 4
at code 0.

Cause: the bench chose the band by the log-linear estimate of the margin from each band's two
window-edge points alone. Band 3's estimate led band 4's, but measured, band 4's lock point lies
197 mV inside the window against band 3's 168 mV.

Fix: as the line bench (cieda.linechar.lock_point), every band whose estimate lies within
cieda.linechar.REFINE (80 mV) of the best is refined on the chain, and the band whose measured lock
point keeps the most margin is taken: band 4 at 0.409 V, code 0, G 0.134 at ff_cold (rj 0.45 ps
there, an estimate); at ss band 0 stays the only candidate.
