# pump: the fourth cut's first netlist stops at its first UP edge

Runs: spice/cpump.sp fourth cut (16 x 24 series-parallel arrays, legs steered between vctl and a
two-OTA follower's vbuf, iref copied through degenerated m lines) with spice/bias.sp, one die, no
draws, tt, supply ramped over 5 ns under `uic`, vctl 0.3614 V held by a source beside a 10 uA sink,
code 2, UP on from 40 ns; study/smoke.sp outside signoff, 2026-12-23.

What happened: "Timestep too small" at 40.003 ns, 3 ps into the first UP input edge, naming node
ir (the bias sink's drain, the pump's iref). Nothing else was measured: no window, charge, leakage,
mismatch or cost figure exists for this netlist.

Cause: not found (out of time). Candidates: the UP drivers' cross-coupled NOR2 pair switching both
steering gates against the array drain while the PMOS array's gate (vgp) and the degenerated iref
copy have not settled; the deck's 200 ps largest step over a 5 ps edge (the known-here's note: ASAP7
may need a 1 ps step or less); a breakpoint of the pulse source meeting the supply PWL.

Fix: not landed. Next: rerun with a 1 ps largest step and a 2 ps breakpoint grid around each edge;
then with the sparse solver; then with the steering pairs driven from ideal complementary sources
to split the drivers from the arrays.

Since (same day): with a 5 ps largest step (study/smoke_b.sp; the sparse solver, smoke_c.sp, alike)
the deck runs through: idle 9.7 nA into vctl, UP (code 2) 32.8 uA into vctl (10.9 uA a unit),
but DN only 64 nA, vbuf 0.249 V against vctl 0.361 V, supply 289 uA (202 uW) at tt. The DN path
(the degenerated copy, vgn, or the DN drivers) and the follower are broken; not yet found.

Found (second session, same day): neither fault was in the pump. The smoke deck's UP pulse
(40 to 240 ns) still ran through its DN window (90 to 99 ns), so "DN 64 nA" was UP minus DN at
code 2: probed alone (study/smoke_d.sp) DN is 31.6 uA at code 2, UP 32.8 uA. "vbuf 0.249 V" was the
follower still slewing its 2 pF on 3 uA tails 30 ns after the ramp: it reads 0.3579 V at 100 ns and
0.3600 V (1.4 mV under vctl) from 200 ns (study/idle_long.sp). Cbuf is now 0.5 pF (a 32 ps pulse
moves it some 2 mV), and every fourth-cut bench starts reading after 100 ns. The 200 ps step's stop
at the first UP edge stands: the benches use a 5 ps largest step around edges (20 ps in sweeps).
A 20 ps largest step still stops at node ir when UP turns on, even with a 1 ns input edge
(study/sw_tt_c4_k3.sp and mc.py's first form, tt and ss, 2026-12-23); a 5 ps step runs. Decks
with no input edge (UP and DN held on) run at 100 ps. The node ir (the bias sink's drain and the
pump's iref, behind 14 kohm degeneration) remains the suspect; not found.

The draft (not landed; the product keeps the first cut), for the next attempt to start from:
- Arrays, each a subcircuit of 16 one-fin L = 20 nm devices in series, every line m = N: PMOS
  16 x 24 for a unit leg and 16 x 48 for the two-unit leg; NMOS the same for DN; 16 x 12 for the
  reference diodes (half a unit). The UP legs and a PMOS DN reference copy (16 x 12) mirror one PMOS
  diode array on vgp; the copy feeds the NMOS diode array on vgn, which the DN legs mirror.
- iref: a PMOS diode of m = 24 one-fin lines over 14 kohm x res_scale, at about the first cut's
  drain voltage for the sink; its copy (the same, into an NMOS diode of m = 24 over 14 kohm) sinks
  Iunit out of vgp through an NMOS m = 24 line over 14 kohm.
- Legs: each array's drain steered by two PMOS (UP) or NMOS (DN) switches, 4 fins a unit, one to
  vctl and one to vbuf, driven make-before-break by cross-coupled NOR2 (UP) or NAND2 (DN) pairs
  behind the first cut's three-inverter input buffers and the code and vlo enables; a disabled leg
  steers to vbuf. The coarse leg (16 x 48 NMOS) is switched at its drain, idle at lock.
- vbuf: an NMOS-input and a PMOS-input five-transistor follower of vctl with their outputs tied,
  inputs m = 96 one-fin lines, tails about 3 uA from a 100 kohm reference, 0.5 pF x cap_scale on
  vbuf.

The study decks these notes name (study/...) were run outside the repository and are not kept.
