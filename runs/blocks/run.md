# The recorded signoff run

signoff sim of the block benches at every corner, 2026-12-21: pump, pfd, cdet, refdet, outpath and div4 on commit 18661b2, vwin on that commit with its outputs' wire loads added (the deck committed after it); no circuit differs

Label: blocks 18661b2

Recorded by `python -m cieda.datasheet record` from its spec folder: spec/values.csv and each bench's command.log by corner, with the model bench's tuning.csv and the budget bench's noise.csv where the run wrote them. doc/datasheet.md and the README's results are made from this record.
