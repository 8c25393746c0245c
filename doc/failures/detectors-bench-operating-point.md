# detectors bench: the operating point printed "singular matrix"

Found: detectors bench, ss, ff and ff_cold, 2026-12-20 (cieda.spice.run rejected the run: a
"Warning: singular matrix" line in the log).

Cause: two. First, the bench loaded the pfd's outputs with gates of devices whose drain, source
and bulk were all tied to one rail; their inner nodes had nothing to set them. Second, the decks'
operating point needs gmin stepping (bistable flip-flops, timers charged to a rail with no DC
current), and in some corners a singular-matrix warning appears during the stepping even though it
completes. `.options rshunt=1e12` removed the warning at ff but made the operating point fail at
ff_cold.

Fix: the switch-gate loads are 4-fin devices that switch current into a node held at vdd/2 (as the
pump's switches do into vctl). The decks start with `uic`: a power-up from 0 V with en low, the
timers empty and the samplers in any state; the first tap edge comes 200 ps later, and every
figure is read from cycles after the first. No operating point is solved.
