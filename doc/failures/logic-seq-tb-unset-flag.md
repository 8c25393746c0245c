# logic: the sequence bench failed hold mode's "no COARSE" check on a passing controller

**Seen:** tests/rtl/seq_tb.sv in Icarus 13.0 (no corner), 2026-12-20: case "hold: locked, no
COARSE" failed although the trace showed RESET going straight to FINE and LOCKED.

**Cause:** the bench's flag saw_coarse was declared without a value and was cleared only at the
start of the auto-mode cases, so in the first (hold) case it was still x and `locked &&
!saw_coarse` evaluated to x, which the check counts as a failure.

**Fix:** saw_coarse starts at 0. A check that reads a bench flag needs the flag set before the
first case; the reset test (tests/rtl/reset_tb.sv) counts x as a failure for the same reason.
