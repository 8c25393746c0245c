# loop: the transistor run started with the pump's mirror gates far from their bias

Runs: the loop bench at tt in its two-run form (signoff sim, 2026-12-21), and its transistor deck
rerun outside signoff with the pump's UP and DN pulses and iref probed, 2026-12-21.

What happened. The transistor run in lock (the logic's outputs as sources, fine_en and arm after
three reference cycles, tap 8 preset 2.5 ps late) ran away: the phase error went 2.50, 1.36, -0.06,
-1.74 ... -13.80 ps in nine cycles while vctl kept rising, faster each cycle (0.44 to 1.18 mV a
cycle), and the charge against error read the wrong sign (zero net charge at +13.5 ps).

Cause. The deck powers up with uic: every node starts at 0 V except the preset vctl, and every
capacitor starts from its nodes' initial values. The pump's mirror gate iref carries 200 fF to
vdd, which started with 0 V across it, so iref came up with vdd, at 0.69 V against its operating
point of 0.41 V (an .op of the bias block and the pump at the preset vctl), and only the bias
block's sink, a few uA, pulls it down: 23 mV a reference cycle, about 12 cycles at tt. While iref
came down the UP legs' current grew cycle by cycle, faster than the DN legs' (a PMOS copy into vgn,
with its own 200 fF), so the pump delivered a growing net UP charge that no phase error called
for. In the single run with the logic, arm came at cycle 17.6, after most of it; the two-run form
enables the detector after three cycles.

Fix. cieda.loopbench.bias_point runs an .op of the bias block and the pump at the preset vctl (the
pump off, the run's code) and gives the loop deck .ic lines for every node of both blocks, and
.ic for the supplies, so that capacitors to vdd start with the right voltage across them. Rerun:
iref starts at 0.4052 V and stays within 1 mV of it; UP narrows from 30 to 24 ps while DN holds at
the 20 ps reset overlap, and vctl rises as a late tap 8 asks.
