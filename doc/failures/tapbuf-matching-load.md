# tapbuf: matching bought by input instances moves the line's bands at the corners

Seen: the second cut's tap buffers (first inverter 3 + 3 to 12 + 12 one-fin instances, second
inverter 2 + 3 fins to 4 + 6 one-fin instances), with dl_stage's Cof reduced by the 18 added
input fins, 2026-12-22. The buffers' offset sigma (spe_mismatch's buffers group drawn alone, 20
seeds, through the development tool spe_dev.py) fell from 1.76 to 0.86 ps at 1.2 GHz tt and from
3.41 to 1.58 ps at 600 MHz tt (goal 0.6 ps at both), and from 2.06 to 0.95 ps at 1.2 GHz ss.
signoff sim of the line bench: the bands held at tt (range_low -0.02 %, range_high +0.14 %,
band_overlap -0.07 points) but not at the other corners: range_high +7.3 % at ss, -8.5 % at ff
and -7.9 % at ff_cold; range_low +1.6, -2.7 and -2.5 %; band_overlap -2.1, +1.7 and +1.5 points
(goal: about 1 %). The lock points move: 1.2 GHz at ss in band 0 at 0.393 V, not 0.429 V; at ff
in band 2, not 3; at ff_cold in band 3, not 4; 600 MHz at ss in band 2, not 1.

Cause: the offset is the first inverter's trip point (15 mV / sqrt(P + N instances)) over the
tap node's slope; the second inverter adds little (its instances 2 to 10 with the first at
3 + 3: 1.75 against 1.76 ps, at a lock point moved to band 2). Only instances help, and each
loads the tap node with a fin of gate. The first cut's fixed load there is 1.4 fF, so about 22
fins can be taken off it at most, and the sigma falls as 1 / sqrt(fins): 0.86 ps at 24
instances, about 0.8 ps at the 28 that fit. And gate capacitance does not follow the passive
spread: an inverter input takes 0.058 fF a fin at tt, 0.052 at ss and 0.069 at ff (its charge
over the tap's edge), while Cof goes 1.2 x at ss and 0.8 x at ff. Trading 1.1 fF of Cof for 18
fins of gate is exact at tt only: the tap node is 0.3 fF lighter at ss and 0.4 fF heavier at
ff. Scaled from ff's 8.5 % for 18 fins, the tap node takes about two more fins within 1 % at
every corner.

Fix, or what stays open: the buffer is sized as the second cut asks (12 + 12, four times the
first cut's 3 + 3), with Cof reduced so that tt holds. When the line itself is scaled by N of
about 4 (every delay-setting device and the capacitors beside it, R25), these 24 instances are
the first cut's share of the tap node, Cof goes back to N x 1.4 fF with nothing taken off, and
the corners follow as before; until then the line's corners move as above. The 0.6 ps goal needs
about twice the instances at 1.2 GHz and seven times at 600 MHz (the 127 ps edge): a steeper tap
edge or a line of N 8 and more, which is the line's to give, not the buffer's.

Not landed (integration, 2026-12-22): with these buffers, `make budget` (the budget bench at ss)
stopped: one of the line noise deck's operating points at a held edge point returned -2.5e7 A for
the held node's current (point 10 of the sensitivity ops, its base and its vctl step alike), so
K_line through the ISF read 6.5e16 ps/V against the chain's -1797 and the bench refused it; the
random_jitter row would go unmeasured. The first cut's buffers and dl_stage are back in the
product; the buffers' cut (0.75 to 0.86 ps sigma at tt, against 1.76) stays open with the line's
cut, which also has to give the tap node its load back at every corner.
