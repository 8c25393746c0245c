# CI: the candidate with the tap buffers at 6 x N read 156 core-minutes, over the 150

Runs: `.ci/run` on clean clones of commit e4e35b2 (the tap buffers at 6 x N, the buffers group at
600 MHz in spe_mismatch) and of commit 5a53a78 (the same with one model fit a corner), 2026-12-23;
`python -m cieda.citime` on each.

What happened: e4e35b2 passed every check but read 156 core-minutes (spe_mismatch 47.5, loop600
36.4): the 600 MHz buffers group added about 5 minutes, and this machine's load the rest (loop600's
transistor run took 402 s at tt, against 277 s in the run of commit d93aded and 251 s in the run of
5a53a78, with the same decks).

Cause: the margin was thin. Eighteen benches at their corners each fitted the same model from the
same transistor blocks (model, loop, loop600 and spe_mismatch at every corner, logic at tt): 1341 s
of core in e4e35b2's run, 22 minutes, for five distinct fits and the gain bench's own.

Fix: cieda.modelfit.shared_fit. The benches of one signoff run share a corner's fit, keyed by the
header's text and the text of the subcircuits the fit uses, through the run's fitcache folder under
a lock. At ff, model and loop in one `signoff sim` gave the figures of the separate fits to the last
digit. 5a53a78 read 106 core-minutes and d66325d 112.
