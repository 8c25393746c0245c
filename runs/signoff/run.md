# The recorded signoff run

.ci/run on a clean clone of commit a1eeb58 (2026-12-21): exit 0, SIGNOFF OPEN, 38 of 39 spec items, faults 4 of 4, 2455 s of wall time on 8 cores

Label: CI a1eeb58

Recorded by `python -m cieda.datasheet record` from its spec folder: spec/values.csv and each bench's command.log by corner, with the model bench's tuning.csv and the budget bench's noise.csv where the run wrote them. doc/datasheet.md and the README's results are made from this record.
