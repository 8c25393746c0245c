# loop: a transistor run started near lock could not read its own correction

Runs: the loop bench at tt, ss and ff and loop600 at ss, the transistor run started 1 to 1.3 ps late
of the pump's zero-charge error (signoff sim, 2026-12-21).

What happened. The zero-charge fit's residual was 2 to 3 uV against a span of 20 to 35 uV of vctl
change (over the 5 % that settled asks), the gain read from it 0.053 to 0.114 against the fit's 0.081
to 0.170, and model_agreement read 16 to 24 % (the row allows 20).

Cause. A step of 1 ps leaves a few tenths of a ps of error a pair to correct, a few uV of vctl: the
same order as the pump's residual drift and the run's numerical noise; and the model's 22 ps preset
against a 1 ps step compares the two responses at the noise.

Fix. The transistor run holds the lock point for LOCK_PAIRS pairs, where jitter and duty are read,
then steps the reference's period by FREQ_STEP (4 ps, toward the middle of the reference's range),
so that the correction, the gain, the zero-charge line (over pairs on both sides of zero) and the
comparison with the model read a 4 ps step (cieda.loopdeck.reference_rises).
