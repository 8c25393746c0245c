# The recorded signoff run

.ci/run on a clean clone of commit 40f6cac (2026-12-23): the test command's sign-off, 50 of 52 spec items (the two missed on signoff/pending as written after it), faults 4 of 4, 2184 s of wall time on 8 cores with other runs on the machine for part of it, 164 minutes of processor time in its benches and faults (python -m cieda.citime) and 164 minutes in everything it ran

Label: CI 40f6cac

Recorded by `python -m cieda.datasheet record` from its spec folder: spec/values.csv and each bench's command.log by corner, with the line bench's tuning.csv and the budget bench's noise.csv where the run wrote them. doc/datasheet.md and the README's results are made from this record.
