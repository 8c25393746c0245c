# The recorded signoff run

signoff sim of the block benches at every corner, commit 2ef83f7, 2026-12-24

Label: blocks 2ef83f7

Recorded by `python -m cieda.datasheet record` from its spec folder: spec/values.csv and each bench's command.log by corner, with the line bench's tuning.csv and the budget bench's noise.csv where the run wrote them. doc/datasheet.md and the README's results are made from this record.
