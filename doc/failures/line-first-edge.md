# line: the first edge after the DC point is slow in a switched-off bank

Seen: line bench, tt, 2026-12-20. The full dline, band 1 at vctl 0.372 V, ref high at the DC
point, then a fall and a rise half a period later: the rising edge's tap intervals fell along the
line, 101.6 ps at S1 to 93.2 ps at S8 (8d 792.6 ps), and the short chain gave 104.2 ps for S1.
The first fall was 17 % slower than a periodic edge.

Cause: a switched-off bank's bottom node (capacitor from the tap to the node, NMOS switch from
the node to vss) floats. At the DC point it sits at 0 V with the capacitor charged to the tap's
level; in a periodic run it follows the tap with the capacitor near 0 V. A tap high at the DC
point drags its bottom nodes below vss on the first fall, the off switch conducts (its source is
then the bottom node), and the bank loads that edge. The falling edge then runs slower than the
rising one behind it, and every later stage gets less time since its previous edge (a starved
stack's inner node recovers for about four stage delays), so later stages are faster.

Fix: benches set the switched-off banks' bottom nodes to the tap's DC level (.ic, ref high at the
DC point, so every tap is high), and give the measured rise half a period after the fall, with the
half period at 4 stage delays (T / 2 in lock). The intervals are then equal along the line to
0.1 ps (102.9 ps), the fall equals the rise within 0.3 %, and the chain's stage equals the full
line's within 0.2 %. The circuit itself is unchanged: in lock the line runs periodically.
