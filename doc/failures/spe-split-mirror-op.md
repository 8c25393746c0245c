# pump: mirrors split into one-fin instances left the operating point at NaN

Run: the spe_mismatch bench's offset deck (tap buffers, pfd, cpump with its bias block, vctl held at
0.3725 V) and a one-pump operating point, tt, outside signoff with the bench's header, 2026-12-21.

What happened: for the static phase error under mismatch (the design review R16) each 24-fin unit
mirror of cpump was split into 24 one-fin instances and the DN reference (PMOS copy and NMOS diode)
scaled up twice and split alike, every instance at the old current density and length (vwin's
replicas copy those). The offset deck's operating point failed ("Transient op failed, timestep too
small", NaN on every node, a singular matrix at a coarse-leg device's thermal node), and a single
pump with its bias block at DC failed with either sparse solver after gmin and source stepping.
Splitting the PMOS side alone converged; the NMOS diode or any NMOS leg split into one-fin
instances did not, while the same devices in a deck of their own (a current into 24 one-fin
diodes) solved at once. The OSDI models' operating points here converge, or not, chaotically
(pump-static-convergence), and three hundred more devices on the mirror gates tipped them.

Fix: two-fin instances (12 a unit, the references 11 and 12, or 22 and 24 scaled by four) solve at
tt. Not landed: the splitting it allows does not meet the row (spe-mismatch-row), and it costs each
offset run about three times the core.
