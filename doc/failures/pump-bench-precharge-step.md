# pump: the precharge transient stopped with "timestep too small" at ff_cold

Run: pump bench, ff_cold, the precharge deck, outside signoff with signoff's header lines, 2026-12-20.

What happened: the deck started from `uic` with vctl at 0 and every other node at 0, with a 20 ps
maximum step; at rst's rise (1 ns) ngspice stopped at a 2.5e-23 s step on lpf's inverter output.
The other three corners ran. The kit's devices need small steps at fast edges (known here: 1 ps
or less where edges are compared), and `uic` started the inverter from an unsolved state.

Fix: the deck solves its operating point with `.ic v(vctl)=0` (no `uic`) and bounds the step at
5 ps; all four corners run, and the same deck by `uic` with a 2 ps step gives the same 8.23 ns.
A second bench slip, found in the same session: a behavioural source written
`V = {win_lo} + V(x)*{win_hi - win_lo}` swept vctl from 0 rather than from the window's lower
edge, so the leakage sweep read 5 nA at vctl = 0 as tt's worst; the sweep is now an E source on
a DC offset, and its first point is checked against the window (0.187 V at tt).
