# Logic: hold mode precharged vctl and wiped the loop's preset

Found: while wiring the transistor loop bench (hold mode, preset vctl), 2026-12-20, by reading
the first-cut controller and its d_cosim smoke deck (benches/cosim_smoke.py, tt, outside signoff).

Cause: RESET raised vctl_rst in every mode, for 8 logic cycles, and vctl_rst's flop reset to 1.
The hold mode is the warm start from which the transistor loop runs (the design review R1); its
RESET precharged vctl to vdd, so FINE started from the shortest delay instead of the preset, and
40 of the loop run's 70 reference cycles went by in RESET.

Fix: in hold mode RESET does not precharge and lasts HoldResetCycles (2, the synchronisers'
flush); vctl_rst leaves reset low and rises at the first clocked RESET cycle in the other modes.
The smoke deck now checks that vctl_rst never rises in hold mode (reset_cycles = 4 clk_l edges
from rst_n's release to arm, lock_cycles = 4 with cfg_lockcnt = 4), and the sequence bench's
hold, loss-of-lock and reference-loss cases were updated to the new RESET (22 of 22 pass).
