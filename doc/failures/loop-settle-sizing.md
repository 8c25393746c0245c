# Loop bench: the first runs read the static phase error before it had settled

Runs: the loop bench at tt (`signoff sim signoff/cieda.toml loop --corner tt`) and at ff_cold
(outside signoff, with signoff's header lines), 2026-12-20, 49 and 57 reference cycles, rst_n
low for 6 cycles, preset 25 ps late.

What happened: both locked and met every specification row, but `settled` was 0: the phase
error's drift over the measured window, divided by the loop gain, left 0.705 ps (tt) and
0.527 ps (ff_cold) to remove, over the 0.5 ps the plan's second review asks for. The error was
still falling from the preset (tt: 2.98 ps at the window's start, 0.77 ps at its end).

Cause: the cycle count was sized for the preset error to reach 0.5 ps at the middle of the
window, from the designed loop gain. Three things ate that margin: a line fitted to a decaying
error over 16 cycles reads a slope steeper than the slope at the window's middle; arm rose at
cycle 21.6, not the 21 assumed; and at ff_cold the measured gain (0.113) was under the designed
one (0.135).

Fix: the run is sized for half the limit at mid-window; rst_n is low for 2 reference cycles,
not 6 (the logic resets asynchronously; arm now rises at cycle 17.6), which gives 4 more cycles
of settling at no cost; the preset is 22 ps late instead of 25 (inside the architecture's 20 to
40 ps); at most 58 cycles a run. In the CI run on a clean clone of commit 8564778, `loop_settled`
was met at every corner (0.271, 0.174, 0.125 and 0.225 ps left to remove at tt, ss, ff and ff_cold).
