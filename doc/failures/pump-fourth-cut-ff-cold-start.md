# pump: half the ff_cold mismatch dies stop in the supply ramp

Runs: study/mc_ff_cold_1.sp to mc_ff_cold_30.sp (study/mcs.py: one drawn die of the pump and bias
a deck, supply ramped over 5 ns under `uic`, UP and DN held on at code 3, 100 ps largest step),
2026-12-23.

What happened: 15 of 30 dies stop with "Timestep too small" near 2.0 ns, inside the ramp, naming
node ir; the other 15 run (sigma(Iup/Idn) 2.4 to 3.0 %, Icp sigma 6.1 to 6.3 % over those 15,
a biased sample). Every tt (100) and ss (30) die of the same deck ran.

Cause: not found. The same node stops the 20 ps decks at the first UP edge (pump-fourth-cut-first-edge):
iref behind the 14 kohm degenerated diode and its copy, near 0.4 V of supply at -40 C.

Fix: not landed. Next: rerun those dies at a 5 ps largest step; then the iref copy's time
constant and the bias sink's drain printed through the ramp at ff_cold.
