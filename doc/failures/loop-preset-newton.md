# loop: the transistor run started 1.03 ps off at tt, from the preset's slope and time step

Seen on 2026-12-22, in the signoff run on a clean clone of commit a5000cc: the loop bench at tt,
1.2 GHz.

What failed: the transistor run's first pair read -2.49 ps against an intended -1.46 ps (row
loop_start, at most 1 ps), and only the last of the four pairs before the frequency step lay within
1 ps of the zero-charge offset (row loop_lock_pairs, at least 3). The four attempts of the failure
note loop-vctl-clamp-n6 took the miss for the line's kicks on vctl.

Cause: most of it was the preset's arithmetic, not the kicks. The preset moves vctl from the lock
point by (T + e - 8d) / K_line, with K_line the fit's slope at the lock point, and the fit's full
line runs at a 4 ps step. The full line deck rerun at the preset itself, outside signoff (the run's
own deck, vctl 0.35673 V), read:
- at a 4 ps step, 8d 831.30 ps on the first edge and on each of the next two, against the aimed
  831.87 ps: -0.57 ps from the slope, over the 3.5 mV between lock point and preset;
- at the transistor run's 2 ps step, 830.96 ps: a further -0.34 ps.
That is -0.91 of the -1.03 ps. The line's steady state reads as its first edge, so the kicks and
the pump's pulses leave about 0.1 ps.

Fix (cieda.loopbench.on_full_line): the two-run bench runs the full line once more at the preset,
at the transistor run's step, and moves the preset by one Newton step on the fit's slope (4 to 6 s
of core). Each loop bench's `signoff sim` then started within 0.17 ps of its aim, with four pairs
at lock: tt -0.11, ss -0.10, ff -0.17, ff_cold -0.17 ps at 1.2 GHz, and 600 MHz as in the
loop600 rows of the recorded run.
