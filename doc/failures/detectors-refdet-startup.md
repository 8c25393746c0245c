# refdet: a weak clearing device let ref_ok glitch after power-up and after a stop

Found: detectors bench, ss, 2026-12-20 (refdet_ok_running = 0).

Cause: each timer of refdet is cleared by one NMOS while its phase of the reference lasts. With
4 fins against the 0.2 pF timer capacitor (x 1.2 at ss), clearing from vdd took about 0.9 ns, longer
than the 0.67 ns high phase of a 600 MHz reference at 40 % duty. After power-up (and after any
stop, when a timer sits at vdd) the timer was only half cleared, charged past the NOR's threshold
again in the next phase, and ref_ok rose, fell and rose in the first two cycles.

Fix: the clearing NMOS has 8 fins: about 0.45 ns from vdd at ss, inside the shortest phase in use
(0.33 ns at 1.2 GHz, 40 % duty, leaves the timer well under the threshold). The gates are driven by
inv4 leaf cells. The bench checks ref_ok from its first rise to the stop, and after the restarts.
