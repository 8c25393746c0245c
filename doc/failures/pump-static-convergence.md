# pump: DC points at ff_cold found, or not, by the solver's luck once the bias block self-biased

Runs: the pump bench (static sweep) and the model bench (filter run) at ff_cold, through signoff
sim, 2026-12-21, with the bias block's seven-segment pump sink and vwin's copy of it.

What happened: the pump bench's static deck (six pumps with their bias blocks, the filter and vwin,
everything off, -40 C) found no DC point at its first sweep point: with SPARSE, gmin and source
stepping failed and the transient operating point ran on for over five minutes; with KLU, "Transient
op failed, timestep too small, trouble with node xp0.vlob". Which solver failed changed with the
smallest edits (a switch's fins, a resistor in vwin, the sweep's end points), and every other
combination converged. The model bench's filter run failed the same way ("trouble with node
xfa.rstb"). Before the change these decks already needed gmin stepping at every corner, with
singular-matrix warnings at nodes that devices drive hard (a NAND's output, the filter's inverter):
the OSDI models at -40 C leave Newton on the edge, and the added devices tipped it.

Fix: cieda.spice.run_dc runs a deck that starts from a DC point and, where no point is found (or the
solver stalls past five minutes), runs it once more with the other sparse solver (KLU where it named
none, SPARSE where it named KLU). The pump bench's static sweep and the model fit's window, static,
filter and comparator runs go through it. The point is unique, so the second solver moves no result:
the static sweep with the old bias block read the same leakage with either, to 0.1 pA.
