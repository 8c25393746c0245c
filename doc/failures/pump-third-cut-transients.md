# pump: the third cut's transients stop on the idle pump and on many dies in one deck

Runs: the pump's third cut (m = N mirrors, one-fin keepers on the off legs' sources) and the first
cut, as transients from a supply ramped over 5 ns under `uic` (UP steadily on, DN steadily on, vctl
held; the design review R32), one die (pump and bias block, drawn as cieda.spe.draw with
split=False) or forty dies a deck, tt and ff_cold, outside signoff, 2026-12-23.

What happened:
- Forty drawn dies in one deck (each UP on and DN on) stopped with "timestep too small" 0.5 to
  1.4 ns after the ramp, at a die's current probe, under KLU, the sparse solver and at 50 ps; the
  same die alone with the nominal beside it ran in 14 s. One die a deck runs; about one die in
  twenty stops at 1.9 ns ("xu8.xcp.dn2") under both solvers and runs at a 50 ps largest step.
- Keepers as transmission gates (the second half gated by the leg's middle node, which the k
  device holds at the far rail) stopped the one-die transient at tt (22 ns); the half gated by
  the leg's own drive alone runs, and is the keeper of the study's netlist.
- The idle pump (UP and DN off: every leg off, every off mirror at Vds = 0 between its keeper and
  vctl) stopped or stalled at tt with the final sizes (codes 0 and 1, vctl 0.3557 V): "timestep
  too small" at its vctl probe near 20 to 30 ns under KLU, the sparse solver, 50 ps and 20 ps
  steps; two decks made no progress for ten minutes and were stopped by hand. abstol = 1e-10
  solved it once at a 960-fin trial (0.90 nA into vctl at tt), not at the final sizes.
- Single dies stalled the same way with UP or DN on (tt, vctl 0.555 V; ff_cold, 0.338 V; stopped
  by hand, then run with the other solver or a 50 ps step).

Cause: not found. The off mirrors (960 to 1920 fins a line) sit at Vds = 0 with the keeper holding
the source on the drain; where the BSIM-CMG devices swap source and drain, Newton on that node may
not settle within the current tolerance (known-here, "A nearly floating node"). With the 1 Gohm
holds in place of keepers the idle pump ran, but the off sources sat off vctl and the idle pump
drew 7.0 nA from vctl at tt (0.7 to 1.5 nA with the keepers, where it ran).

Fix so far: the matching and window figures come from one-die decks (UP on and DN on; fallbacks:
the other solver, then 50 ps and 20 ps steps; a deck that makes no progress for 150 s goes to the
next fallback). Open: the idle pump's leakage and supply current with the final sizes (the pump
bench's leakage figure needs them); a keeper that holds the off source a few mV from vctl, or
`abstol` at 1e-10 in that deck only, tried once each.

Sizes studied (not landed; the product keeps the first cut): the mirrors and diodes one-fin lines
at L = 60 nm, the unit legs Nu0m, Nu1m, Nd0m, Nd1m m = 960, the two-unit legs Nu2m, Nd2m, Ndcm one
line each at m = 1920, Npd m = 516, Npc m = 440, Nnd m = 530, about 1/40 of the first cut's density
(11 nA a fin at tt); the bias block's unit-current chain as nfin=1 m = 12, 3 and 1 lines at its
fins. Over 20 seeds, one die a deck, at each corner's lock points and codes: sigma(Iup/Idn) 1.65
to 3.33 % (ff_cold, 600 MHz, code 0, the worst) and Icp sigma 1.36 to 2.76 %, against 4 and 8 %;
nominal Icp within 0.8 % of the first cut's at every code at tt; a 20 ns ramp gives the 5 ns
ramp's figures within 0.01 %.
