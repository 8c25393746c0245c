# ecomb: a ratioed pulse latch made the output's timing depend on the input

Run: the combiner deck of the outpath bench (A, B, XOR, buffer on ideal taps at 1.2 GHz), outside signoff
while designing, tt, ss and ff_cold, 2026-12-20.

What happened: the first latch had NMOS pulse pairs only: a set pulled qb down against a 1-fin
keeper PMOS, and q rose only through the keeper's own 1-fin PMOS once qb had fallen. q crossed
vdd/2 about 24 ps after qb, near the end of the pulse, so the edge that clk4x follows was set by
the keeper's slow regeneration. With pulses of 31 to 47 ps (two 3-high stacked inverters) DJ was
0.1 to 0.3 ps; with shorter pulses (two 2-high inverters: 16 to 27 ps) the four inputs' delays differed
by up to 3 ps and DJ was 6.4 ps at tt, 2.9 ps at ss and 12 ps at ff_cold, against 1 ps allotted
to the combiner. The latch only worked with a pulse wide enough to cover the regeneration, and
that margin shrank to nothing at the fast corner.

Cause: a flip driven on one node and finished by a 1-fin keeper on the other is slow and weak on
the second node, so any small difference between inputs (load, the state of the other inputs'
stacks) moved it.

Fix: push-pull pulses. Each input drives an NMOS pair (t_k, d_k) on one latch node and a PMOS pair
(ib_k, c_k) on the other, so both nodes are driven at once and the keeper only holds between
pulses. The four delays now agree within 0.15 ps and DJ is 0.2 to 0.4 ps with pulses of 25 to
42 ps. The PMOS pairs have 6 fins: with 4, out led outb by 1.7 to 3.2 ps and clk4x duty fell to
48.3 % at ss.
