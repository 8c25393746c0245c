# line: a chain run stopped at its stop time on a band bit's source

Runs: `signoff sim signoff/cieda.toml line --corner tt` on the bias block's Iunit sink in 14
segments (the candidate of the fourth cut's bias), 2026-12-23; its band 7 chain deck at vctl
0.184 V rerun by hand with the stop time 1 ps later and earlier, with a 0.5 ps largest step, and
with a 10 kohm load on each band bit's source.

What happened: band 7's chain run at the pump window's floor stopped with "Timestep too small;
time = 3.37305e-09 ... trouble with node vb2#branch", at its stop time; so the line rows were not
measured. A stop time 1 ps later or earlier stopped the same way at its own end. A 0.5 ps largest
step, or the 10 kohm loads, ran it through. The same command with the seven-segment sink ran:
the pump window's floor there differed by 7 uV, which moved the run's numbers and nothing else.

Cause: the band bits' sources drive only the bank switches' gates, m-line devices whose terminal
currents the models round to steps of about N x 6e-14 A; a voltage source whose branch carries
only such a current converges only by chance (known-here: a source on m = N lines that carries nA
never converges; the spe_mismatch bench's ideal drivers met the same). It decides nothing in the
circuit; it stops the run.

Fix: each band bit's source in the line decks (cieda.linechar.sources, which the line bench and
every fit's chain and full line runs use) carries a fixed current through 10 kohm to ground; the
ideal source holds the node, so no voltage moves. The line bench at tt then read range_low 1.0339,
range_high 9.9824 GHz and band_overlap 53.19 % with the 14-segment sink.
