# The recorded signoff run

signoff run signoff/cieda.toml on a clean clone of commit a5000cc (2026-12-22): the test command's sign-off, 45 of 49 spec items (the four missed on signoff/pending as written after it), faults 4 of 4, 2355 s of wall time on 8 cores with the machine loaded by other runs (the wire-load, crossing and tuning records), 146 minutes of processor time in its benches and faults (python -m cieda.citime)

Label: run a5000cc

Recorded by `python -m cieda.datasheet record` from its spec folder: spec/values.csv and each bench's command.log by corner, with the line bench's tuning.csv and the budget bench's noise.csv where the run wrote them. doc/datasheet.md and the README's results are made from this record.
