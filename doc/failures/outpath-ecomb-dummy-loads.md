# ecomb: dummy gate loads that sat at other voltages moved one input's delay

Run: the combiner deck of the outpath bench, run outside signoff while designing, tt, 2026-12-20.

What happened: the trigger's set stack loaded t3 and d3; t0 to t2 and d0 to d2 carried dummy
copies of that stack. With the dummies' drains on vss (the first try) the deck's operating point
failed at ff_cold (outpath-bench-operating-point); with their drains on vdd, DJ rose from 0.1 to
1.6 ps: a dummy whose inner nodes charge to vdd through the t device presents a different gate
charge from the real stack, whose drain (enn) is low once armed, so i3's delay differed from the
others'.

Cause: a dummy matches a load only when its terminals sit where the real device's do.

Fix: the dummies' drains on enn, as the real stack's (DJ 0.27 ps); later the stack was replaced by
the dffr, whose clock input is an inv, and the dummies became plain inv cells on t0, t1 and t2.
The remaining difference (the dffr's clock inverter drives more than a dummy does) leaves i3's
delay 0.1 ps off the others'.
