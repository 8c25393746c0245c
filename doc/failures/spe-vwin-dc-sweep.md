# spe_mismatch: the window comparators' DC sweep stalled or found no operating point

Run: the spe_mismatch bench's accept-margin deck (21 copies of vwin, seed 0 nominal and seeds 1 to
20 drawn at 15 mV), signoff sim at tt, 2026-12-22.

What happened: a DC sweep of vctl through the 21 comparators, 0 to vdd and back at 0.5 mV a point,
took about three minutes of core a direction (0.1 s a point: 2,100 devices, each point a few Newton
iterations). At 2 mV a point from a start inside the window (0.45 vdd up, 0.7 vdd down) the first
operating point was not found with KLU and the run with the other solver passed its five-minute
limit: where the start lies between a comparator's trips, its hysteresis latch has two states and
the solver finds neither. From the rails at 2 mV a point it failed the same way at a latch's flip.

Fix: the vwin bench's own ramp (0 to vdd in 200 ns and back, 3.5 mV/ns) as a transient with all 21
copies, largest step 0.2 ns, about 1.5 minutes of core at tt; the trips are read as that bench reads
them. A 1 ns largest step stopped with "timestep too small" at a latch node of a drawn copy.
