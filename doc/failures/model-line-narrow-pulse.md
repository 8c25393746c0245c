# Model: the line swallowed a reference pulse that the transistor line passes

Found: the model bench at ss, cold start at 1.2 GHz with 60 % duty (the self-biased pump's
runs). The search began in band 3, whose stage delay at full drive is 255 ps at ss; the
reference's low phase is 333 ps. In the model the pulse shrank stage by stage and taps 4 to 8
stopped toggling, `early` held 1, the coarse pulses died away and COARSE ran into its watchdog:
the case never locked (1,100 cycles). Six stages of the transistor line at the same point (ss,
band 3, vctl at vdd, the reference driver) pass every edge.

Cause: each model stage was one ramp at one slew from rail to rail, crossing mid-supply d after
its input: it reached the far rail only 2 d after the input's edge, so a pulse narrower than 2 d
came out narrower still (2 (w - d)) and died within a few stages. The circuit's stage is two
inverters; its output swings on to the rail soon after crossing, and it passes pulses down to
about d.

Fix: each model stage is two ramps in series, as the circuit's two inverters, each crossing
mid-supply d/2 after the one before and reaching its rail d after, so a pulse passes while it
is wider than about d. In the model line alone (ss, band 3, vctl at vdd, 1.2 GHz at 60 % duty)
taps 4 and 8 now toggle every edge where they stood still; 8d stays within 0.1 % of the table at
0.5 ps steps and 0.8 % at 10 ps. A speed-up of one ramp past mid-supply did the same but, being
its own positive feedback, cost three to five times the Newton iterations; the two ramps cost
1.4 times the old line a reference cycle (the ss cold start at 1.2 GHz, 11 s of core to lock).
