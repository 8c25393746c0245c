# wireload: a bench that failed at one corner showed as missing at every corner

Runs: `python -m cieda.wireload` (runs/wireload.md of commit 5cbb6ce's runs, 2026-12-21).

What happened. The record listed every row of the line, loop, loop600 and spe_mismatch benches as
missing at 0.3 fF, at all four corners, though only ss (and tt for the loop fits) had stopped: ff
and ff_cold had run and printed their figures.

Cause. The record read each run's spec/values.csv, and signoff writes no value of a bench there
when any corner of that bench failed; the corners that ran keep their figures only in their own
command.log.

Fix. cieda.wireload takes each (row, corner) that values.csv lacks from that corner's command.log,
and a missing figure's reason from the log's last error line, so the record shows each corner that
ran and why the others stopped; `--collect` rewrites the record from the run folders without
running anything.
