# The recorded signoff run

.ci/run on a clean clone of commit d93aded (2026-12-23): the test command's sign-off, 49 of 51 spec items (the two missed on signoff/pending as written after it), faults 4 of 4, 1371 s of wall time on 8 cores, 126 minutes of processor time in its benches and faults (python -m cieda.citime) and 126 minutes in everything it ran

Label: CI d93aded

Recorded by `python -m cieda.datasheet record` from its spec folder: spec/values.csv and each bench's command.log by corner, with the line bench's tuning.csv and the budget bench's noise.csv where the run wrote them. doc/datasheet.md and the README's results are made from this record.
