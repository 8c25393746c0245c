# The recorded signoff run

.ci/run on a clean clone of commit 28581a0 (2026-12-26): the test command's sign-off, 51 of 53 spec items (the two missed on signoff/pending), faults 4 of 4, 2292 s of wall time on 8 cores, 185.0 minutes of processor time in its benches and faults (python -m cieda.citime) and 185 minutes in everything it ran

Label: CI 28581a0

Recorded by `python -m cieda.datasheet record` from its spec folder: spec/values.csv and each bench's command.log by corner, with the line bench's tuning.csv and the budget bench's noise.csv where the run wrote them. doc/datasheet.md and the README's results are made from this record.
