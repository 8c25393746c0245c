# pump: a switched-off leg left a floating node and the operating point went to NaN

Run: the pump window sub-deck (cieda.pumpwindow, eight cpump instances), tt and ss, outside signoff with
signoff's header lines while designing, 2026-12-20.

What happened: in the first T-switch cpump a disabled code leg had its mirror gate pulled to the
rail. The node between that leg's lower switch (reverse-biased) and its mirror (gate at the rail)
then touched only devices that were off. One cpump converged after gmin stepping; two or more
never did: the BSIM-CMG (OSDI) devices returned NaN as Newton wandered on that node, and gmin and
source stepping could not recover. Code 3 (every leg enabled) converged at once, which pinned the
cause. With the code moved into the switch drivers (every mirror gate biased), tt converged but ss
still needed gmin stepping with singular-matrix warnings and minutes of run time: an enabled leg
that is off floats the same node, held only by a stopped mirror at femtoamperes.

Fix: the code gates each leg's switch driver (a NAND for UP, a NOR for DN), and each leg's mirror
source has 1 Gohm x res_scale to vctl. That is 1 nS: no current at rest (the node sits at vctl),
0.3 nA while the leg is on (2e-5 of a unit) and a time constant of 0.6 us against a 1.7 ns cycle,
so neither the pulse charge nor the leakage moves. The window sub-deck now runs in 4 to 7 s at
every corner with no stepping.
