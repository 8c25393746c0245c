# sinv: a long size reason broke the netlist

Seen on 2026-12-22 while sizing the line's second cut. Every bench of the line stopped at once.
ngspice said "unknown parameter (flicker)" on sinv's NPB.

Cause: xschem wraps a long device line with a "+" continuation. The reason text written after
";" by the symbol's format then ran onto the next line as parameters.

Fix: each device's reason in cells/sinv.sch is short enough to stay on one line. The reasons that
need more words went into the schematic's text block.
