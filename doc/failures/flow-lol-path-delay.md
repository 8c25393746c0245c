# flow: lost_q's path to lol showed -998 ps

Found: the first run of the logic through the stock ASAP7 flow (flow/run.sh, slow-corner timing
session), 2026-12-20: the path group "path delay" at -998 ps, from lost_q (clocked by ref_ok's
fall) to the lol output.

Cause: the crossing from ref_ok to clk_l carried one set_max_delay of a quarter logic period
(833 ps). lol also carries clk_l's output delay of half a period, and a path delay that ends on
an output port counts that output delay too: 833 - 1666 = -833 ps required.

Fix: the crossing's bound goes to clk_l's registers only (the core reset synchroniser's clear);
lost_q to lol has its own bound, the level outputs' settling time plus their output delay, so
lol settles within half a logic period of ref_ok's fall like the other status outputs (the SDC,
"Between clk_l and ref_ok" and "Outputs"). Slack of that path now +1.5 ns at slow.
