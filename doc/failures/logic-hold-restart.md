# logic: a restart out of hold mode was a hold-mode restart again

**Seen:** the design review R17, by reading; shown since by the sequence bench (seq, no
corner), 2026-12-21. With the old logic and the new cases, 5 of 30 cases failed: locked in hold
mode in band 6 at 0.6 GHz, a reference step to 1.2 GHz set lol, and the logic went back to FINE
in band 6 with no precharge and stayed there (no lock after 400 logic cycles, since hold mode's
FINE has no time-out); a loss of lock by a fault and a reference stop restarted the same way,
without precharge or COARSE.

**Cause:** RESET sampled cfg_mode again at every restart, so a restart after a hold-mode run
took hold mode's RESET (no precharge, HoldResetCycles) and FINE from the vctl that was there: a
harmonic lock after a reference step, or the floor where a stopped reference's DN left vctl.
ref_ok low clears the sequencer's registers, so the sequencer itself could not remember that it
had run in hold mode.

**Fix:** a status flop, hold_ran_q (clocked by clk_l, cleared by rst_n only, like lol), is set
when the sequencer steps from hold mode's RESET to FINE; while it is set, RESET takes auto mode
(precharge, COARSE, band search from cfg_band, the table's pump code), and a loss of lock out of
a hold-mode LOCKED switches to auto mode at once, so vctl_rst rises with RESET's first cycle.
rst_n clears it, so the next start takes cfg_mode again. Two assertions guard it (after a
hold-mode run RESET precharges and never leads straight to FINE). The flop is on clk_l only, so
the flow's SDC needs no new declaration. Sequence bench: 0 of 30 failed; reset test: 0 unknown
outputs; flow rows met (setup slack at slow 18.8 ps, arm's output path, as before).
