# line: DC operating point fails to converge

Seen: exploration decks and the line bench, 2026-12-20.

1. Bank as NMOS switch in series with a grounded capacitor (tt, ff_cold; band 0, any vctl):
   "Transient op failed, timestep too small", trouble at the bias node. Cause: a switched-off
   switch isolates its capacitor node; where the tap is high that node floats up toward vdd with
   a vanishing conductance, and the matrix is near singular (rshunt=1e11 cured tt, not ff_cold).
   Fix: the bank is a capacitor from the tap to a bottom node and an NMOS switch from that node to
   vss. An off switch then holds its node at vss with the off device's finite conductance; the DC
   point converges at every corner, band and vctl tried (252 points). The on switch also gets full
   gate drive, where the series switch passed the capacitor only up to vdd less a threshold.
2. Short chain at ff_cold, band 7, vctl 0.307820 V (line bench): the same message at the pbias
   node, while 0.30782 V and every other vctl tried (190 random points) converged. Cause: Newton
   on the OSDI models from a zero start is chaotic near the bias replica's diode. Fix: every line
   deck starts pbias at the bias block's own DC value for that vctl (.nodeset), from a DC sweep of
   the bias block alone at the start of the bench; the failing point then converges for any start
   between 0.30 and 0.40 V. Decks that include the bias block with many line stages (the loop)
   may want the same .nodeset.
3. Full line at tt, band 1, vctl 0.372 V (line bench, 2026-12-20), with the .nodeset of 2. in
   place: the same message at pbias; the deck could not be made to fail again at nearby vctl.
   Fix: the line and mismatch benches try a failed DC point again from pbias started 30 mV above,
   then below, its DC value (the start moves no result: the DC point is unique).
