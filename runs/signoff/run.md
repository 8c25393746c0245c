# The recorded signoff run

signoff run signoff/cieda.toml on a clean clone of commit 4aa6133 (2026-12-22): the test command's sign-off, 42 of 44 spec items (the two missed on signoff/pending as written after it), faults 4 of 4, 1377 s of wall time on 8 cores, 132 minutes of processor time

Label: run 4aa6133

Recorded by `python -m cieda.datasheet record` from its spec folder: spec/values.csv and each bench's command.log by corner, with the line bench's tuning.csv and the budget bench's noise.csv where the run wrote them. doc/datasheet.md and the README's results are made from this record.
