# The recorded signoff run

.ci/run on a clean clone of commit 6180468 (2026-12-22): exit 0, SIGNOFF OPEN, 42 of 43 spec items, faults 4 of 4, 1034 s of wall time on 8 cores, 6459 s of processor time (107 minutes of one core)

Label: CI 6180468

Recorded by `python -m cieda.datasheet record` from its spec folder: spec/values.csv and each bench's command.log by corner, with the line bench's tuning.csv and the budget bench's noise.csv where the run wrote them. doc/datasheet.md and the README's results are made from this record.
