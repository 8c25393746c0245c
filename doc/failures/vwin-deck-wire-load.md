# vwin deck: signoff refused it under doubled wire loads

Runs: `signoff sim signoff/cieda.toml vwin --at cwire=0.3f` (2026-12-21), for make wireload.

What happened. signoff stopped before simulating: "the deck of bench vwin never uses {cwire},
which this row or its corners set".

Cause. The window comparators' own nets carry {cwire} inside spice/vwin.sp, but the deck's own
nets (the four comparator outputs) carried none, so the deck's text never named the parameter
that the run varies. The outputs are local nets like any other: in the top they run to the logic's
bridges and the pump.

Fix. The deck puts one wire load on each output (vhi, vlo, vih, vil), as every local net carries.
The accept margins moved by 0.002 mV at most at every corner (signoff sim before and after), and
the deck now runs at 0.3 fF: both margins hold, within 0.03 mV of their 0.15 fF figures.
