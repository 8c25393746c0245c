# pfd: complementary outputs crossed 3 ps apart, and short pulses came out short

Found: detectors bench, tt, 2026-12-20 (pfd_cross_ps = 3.4, pfd_gain = 1.25).

Cause: the outputs were inv4 leaf cells: up = inv4(qub) from the flip-flop's keeper inverter,
upb = inv4 after an always-on TG of 2 fins from q. The TG path was 3 ps faster than the loaded
keeper inverter, so upb fell 3 ps before up rose. The inv4 inputs also loaded qub and the TG's node
so much that they had not settled within a 20 ps pulse; the later pulse, the shorter one, then fell
early, and the net UP-minus-DN width grew 1.25 times the error.

Fix: 2-fin inv leaf cells drive the 4-fin switch gates (20-80 % edges 3 to 5 ps at tt) and the TG
has 1 fin: crossing 0.4 ps at tt (0.7 ps at ss), gain 1.17. The rest of the excess gain comes from
the shared reset NAND, whose input capacitance depends on the other input's state (the flip-flop
that rises first sees the lighter load); it is left as it is and printed as pfd_gain, for the
loop's gain.
