# budget: the kicked chain ran 2.4 % fast without tap 0's buffer

Seen: budget bench, ss, 2026-12-21 (signoff sim). The kicked chain's 8 x S1 read 813.0 ps at the
lock point where the line bench's chain gives 833.3 ps (T at 1.2 GHz), and the bench stopped on its
2 % check.

Cause: to save devices the chain left out tap 0's buffer, so the input dummy's output n0 drove
only S1's input: a faster edge into S1, and a stage's delay follows its input's slope.

Fix: n0 carries a tap buffer's input devices (3 N and 3 P fins, as dline's tap 9 stand-in). The
chain's 8 x S1 then reads 831.2 ps, within 0.3 % of T.
