# loop: the pump's mirror gates kicked at power-up, a drift that read as charge

Runs: the loop and loop600 benches at tt and ss with the transistor run started 1 to 1.5 ps from the
pump's zero-charge error (signoff sim, 2026-12-21), and their 600 MHz ss deck rerun outside signoff
with vctl clamped throughout and iref, vgn and pbias probed.

What happened. At 600 MHz ss the run read the correction's sign wrong: its error rose from 1.28 to
1.53 ps while vctl's change a pair grew from 9.5 to 34.9 uV as the error fell, and the line fitted to
them had a negative slope (zero net charge at +1.87 ps). At 1.2 GHz ss the fitted gain read 0.030
against the fit's 0.081.

Cause. With vctl clamped the pump's net charge a pair at a fixed error still moved from -0.09 to
+0.036 fC over twelve pairs, about 6 ps of error. vgn (cpump's DN mirror gate, 200 fF) jumped from its
operating point of 244.2 mV to 248.2 mV within 0.2 ns of power-up (the supply and the pfd's outputs
rise from 0 V under uic) and came back over 10 to 20 ns; iref moved 0.6 mV and back when the legs
first switched. The charge a pair that the drift gives is a few uV of vctl, which the old runs' 5 to
13 ps starts hid (it biased their zero-charge offset all the same: -4.29 ps at 600 MHz ss).

Attempts. A warm run of the pump alone for 25 ns of pairs before the loop (to start its nodes in
their periodic state) found iref and vgn within 0.1 mV of the operating point at its end, at 1.2 GHz
and 600 MHz, ss and tt: the periodic state is the DC point, and the drift is the power-up's kick, so
the warm run (35 s of core a corner) was dropped.

Fix. iref and vgn are clamped at their operating point with vctl through the power-up, and the
detector is enabled at the first reference rise, so that the legs' first switching from rest falls in
CLAMP_PAIRS pairs that act only through the clamps (cieda.loopbench.SLOW, release_time).
