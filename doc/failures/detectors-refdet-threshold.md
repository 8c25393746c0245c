# refdet: the slow timer ramp through the NOR's threshold stopped the simulation at ff_cold

Found: detectors bench, ff_cold, 2026-12-20 ("Timestep too small" at each switching of ref_ok,
about 3.7 ns after each stop of the reference; with an inv load on ref_ok, not with a capacitor).

Cause: the timer rises at about 0.1 V/ns. While it crosses the NOR's threshold the NOR, the two
output inverters and the load inverter all sit in their high-gain region together; at -40 C, with
the steepest gates, ngspice's Newton iteration failed at every step size. The same slow crossing
would chatter with noise in silicon and send several resets to the logic.

Fix: positive feedback. A 1-fin PMOS per timer, gated by the NOR's output, pulls the stack's node
above the timer switch to vdd as soon as the NOR's output starts to fall, so the timer snaps through
the threshold. While a timer is being cleared its switch is off, so the feedback draws no current
through the clearing NMOS. The fall time moved by under 1 %; the run passes at all four corners.
