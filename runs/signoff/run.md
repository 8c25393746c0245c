# The recorded signoff run

.ci/run on a clean clone of commit 5a53a78 (2026-12-23): the test command's sign-off, 50 of 52 spec items (the two missed on signoff/pending as written after it), faults 4 of 4, 1256 s of wall time on 8 cores, 106 minutes of processor time in its benches and faults (python -m cieda.citime) and 107 minutes in everything it ran

Label: CI 5a53a78

Recorded by `python -m cieda.datasheet record` from its spec folder: spec/values.csv and each bench's command.log by corner, with the line bench's tuning.csv and the budget bench's noise.csv where the run wrote them. doc/datasheet.md and the README's results are made from this record.
