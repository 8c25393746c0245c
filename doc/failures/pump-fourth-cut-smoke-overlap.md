# pump: the fourth cut's smoke deck read UP minus DN as DN

Runs: study/smoke_b.sp (tt, code 2, vctl 0.3614 V, 5 ps largest step) against study/smoke_d.sp
and study/dbg_op2.sp (the same pump with 0 V probes at each array's rail and at vbuf, each probe
carrying a circulating 10 uA so it never sits at nA), 2026-12-23.

What happened: smoke_b reported DN 64 nA and vbuf 112 mV under vctl, read as a broken DN path and
a broken follower.

Cause: the deck. Its UP source (pulse 40 ns, 200 ns wide) was still on in the 90 to 99 ns DN
window, so the window read UP minus DN; and it read vbuf 30 ns after the supply ramp, while the
follower was still slewing its 2 pF on 3 uA tails. Probed, UP is 10.84 uA a unit and DN 10.53 uA
a unit at tt with the array drains near vbuf.

Fix: smoke_d gives UP, DN and both their own windows after a 110 ns start; Cbuf 0.5 pF. Every
pump bench's pulse times are checked against its reading windows, and its time points are written
to the femtosecond (a %.4e PWL rounds 5 ps edges to 0 or 10 ps; it did here once).
