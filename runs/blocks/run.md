# The recorded signoff run

signoff sim of the block benches at every corner, commit 718e124, 2026-12-21

Label: blocks 718e124

Recorded by `python -m cieda.datasheet record` from its spec folder: spec/values.csv and each bench's command.log by corner, with the model bench's tuning.csv and the budget bench's noise.csv where the run wrote them. doc/datasheet.md and the README's results are made from this record.
