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

## The stop's cause (2026-12-23, later)

Runs: one cpump and its bias block idle (UP, DN and dnc off) outside signoff at tt, vctl 0.3557 V,
codes 0 and 1, the supply ramped over 5 ns under `uic`; small decks of one mirror line beside a
one-fin keeper; the pump window sub-deck and the pump bench's offset decks at tt, ss, ff and
ff_cold.

Cause: not the circuit's state but the probe. A voltage source's current converges within abstol
(1 pA) plus reltol of itself, and an m = N line rounds its terminal currents to about N x 6e-14 A
at 0.36 V (in proportion to the terminal voltage; one nfin = N device rounds as one fin): the idle
pump's vctl probe read only the values 2^-30, 1.5 x 2^-30 and 2^-31 A, and one m = 960 mirror's
probe 2^-34 A steps. A probe carrying nA (an idle pump; a DN pump at vctl near 0, where the
window deck stopped at 60 ns on vpw_d3; a gate input) cannot converge, whatever the off mirror's
Vds: the one-mirror deck stopped the same with the source held 5 or 100 mV off vctl, with 1 Gohm
in place of the keeper, with an 8-fin keeper and with KLU, and ran with abstol = 1e-10 or with the
gate source behind 1 kohm. Newton on the off sources is fine (they sit within 5 uV of vctl).

Fix (benches, not the circuit; made in the study's copy and not landed, since the product's first
cut needs none): every source on an m = N line carries at least 10 uA. The window deck gives each
pump its own vctl source and a fixed 10 uA current in the pump's direction through it, taken off in
.control; the pump bench's offset decks the same. The first cut through that window deck read its
recorded window (0.1843 to 0.5643 V at tt) and code 0's 11.050 uA.
The idle current is read with vctl on C_F (0.7 pF x cap_scale) fed by a 0.1 mS transconductance from
the held voltage, so no branch current is solved: 8 to 13 s of core a deck, and two ramps (5 ns,
50 ns in 25 segments) agree within 0.01 %. The window then runs at every corner in 5 to 10 s of
core. The pump bench's static deck (a DC sweep) still finds no point. What the decks then showed
is failure note pump-source-switched-charge.
