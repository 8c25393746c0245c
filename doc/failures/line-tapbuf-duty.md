# line: the tap buffer rose 10 ps earlier than it fell

Seen: mismatch bench, tt, 2026-12-20 (nominal run, band 1 at vctl 0.370 V): every buffered tap
was low for 407 to 409.5 ps of a 416.7 ps half period; on the short chain the buffer's delay was
11.2 ps rising and 20.8 ps falling.

Cause: the buffer's first inverter had 3 NMOS fins against 2 PMOS fins (split so that the NMOS,
which sets the trip point on the rising tap edge, averaged more offsets). On the slow starved
tap edge that low trip point made the buffer switch early on a rise and late on a fall.

Fix: 3 N + 3 P 1-fin instances in the first inverter (trip point near mid-supply, one more
instance to average) and a second inverter of 3 N fins against 2 P fins: 14.6 ps rising, 15.4 ps
falling at the same point, and the buffer's offset share of the tap spacing error falls from
1.2 to about 0.85 ps rms a buffer.
