# Loop bench: the first preset deck read the transistor line's 8d far too long

Run: the first cut of the loop bench's preset (cieda.loopbench), tt, outside signoff in a
scratch folder, 2026-12-20.

What happened: the preset deck put one copy of the loop's line (dline with its tap buffers) and
its own transistor bias block at each (band, vctl) point, powered up from 0 V (uic, as the loop
deck starts) and sent one reference edge after 1.5 ns. Its 8d came out about 1.7 times the line
bench's at the same band and vctl, and one run of it stopped with "timestep too small".

Cause: not pinned down. The deck had the faults that the line bench had already met and fixed
in its own decks: a single edge from a power-up leaves the switched-off banks' floating bottom
nodes and the first inverters out of their periodic state (see the note on the line's first
edge), and a DC point of many line copies converges, or not, chaotically (the note on the line's
operating point).

Fix: the preset no longer has a deck of its own. It uses the line bench's method at the loop's
corner (cieda.linechar, shared code, no shared results): the pump window, every band at its edges
on the short chain, the lock point of 8d = T, the full line at that point, and vctl0 moved from
the lock point by (T + e - 8d) / K_line for a preset error e. In the CI run on a clean clone of
commit 8564778 the full line read 833.6 to 834.0 ps at the lock point over the four corners (the
chain's 833.3 ps), the first compared pair after arm was 22.8 to 25.4 ps late for e = 22 ps, and
the preset took 96 to 143 s.
