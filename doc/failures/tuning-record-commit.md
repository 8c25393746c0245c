# make tuning: the second corner's record named a tree with uncommitted changes

Runs: `make tuning` (tt and ss) on commit a5b0163, 2026-12-22, a clean tree.

What happened. runs/tuning/tt.csv named commit a5b0163; runs/tuning/ss.csv, from the same run on
the same tree, named "a5b0163 with uncommitted changes".

Cause. Each record read the commit at the time it was written (cieda.budgetrecord.commit, which
counts untracked files), and the loop over the corners wrote tt's record and plot before ss's: the
second record saw the first one's files as changes.

Fix. make tuning reads the commit once, before the run, and gives it to cieda.tuningrecord
(`--commit`, checked to be in that form); the two records were written again from the same run's
folders and both name a5b0163.
