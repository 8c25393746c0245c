# Bias fourth cut: the line bench stops at band 7 on the 14-segment Iunit sink

Runs: `signoff sim signoff/cieda.toml line --corner tt` on commit a615449 (the sink in 14
segments, each twice a first-cut segment as one-fin lines), 2026-12-23; the same command on
main's spice/bias.sp and spice/vwin.sp in the same tree; the failing chain deck
(chain_b7_v184_0.sp) rerun by hand with the new and with main's bias subcircuit.

What happened: range_low, range_high and band_overlap were not measured: band 7's chain deck at
vctl 0.184 V stopped with "Timestep too small; time = 3.37305e-09 ... trouble with node
vb2#branch", at the deck's stop time. Bands 0 to 6 read within 0.1 ps of the recorded run.
With main's files the command met every row (range_low 1.03395 GHz, range_high 9.98189 GHz,
band_overlap 53.179 %). The deck written in the failing run stopped the same way with main's
bias subcircuit in place of the new one.

Cause: not the sink's current (0.4 % of the old one, every corner), but the deck that the run
writes. The pump window's floor, measured in the same run (cieda.pumpwindow), moved 7 uV
(0.184344 to 0.184337 V), and the reference pulse's width and period moved 10 fs; with those
values the transient's stop time falls on a source's breakpoint (the known trap: "Timestep
too small" exactly on a PULSE breakpoint). The deck stops whichever sink it holds.

Fix: open. The bench (not changed here, by the brief) should keep its stop time off the sources'
breakpoints; until then the line rows on this candidate are unread at tt.
