# pump: a fixed unit current put the loop bandwidth at 0.11 to 0.16 of the reference

Found: the model bench at tt, ss, ff and ff_cold (signoff sim model, 2026-12-21, the logic's table
3, 3, 2, 2, 1, 1, 0, 0 for bands 0 to 7): loop gain G from 0.027 to 0.64 over the lock points of
in-range references, bw_ratio 0.108 to 0.162 against the row's 0.05. Within one band at one code G
spanned 10 to 13 times over its lock points and the corners, and [0.03, 0.26] spans 8.7: no code
table could meet it.

Cause: the pump's unit current was a resistor's, 10 uA / res_scale at tt, the same at every vctl
and following neither the line's process nor its capacitors. G = Icp x K_line / C_F with
K_line = 8 dd/dvctl, about 8 d gm/Id where the stage delay d = C V / I: G grew with 8d (slow bands,
low references), with C / C_F, and with the starve devices' gm/Id, which peaks near 0.35 V and
falls toward both ends of the window.

Fix: the unit current is a copy of the line's own pull-down current at vctl (bias: the sinv's
pull-down stack seven times in series, about 5.5 uA at tt's 1.2 GHz lock point), so the line's
current and capacitance cancel in G and its gm/Id stays. At one code a band's G now spans 3.5 to
5.7 times over the corners (model bench, the four corners, 2026-12-21). The first estimate asked
for about 9 uA there; with each corner's own current at its lock points instead of one normalised
to the old current, 9 uA left band 7 at ff_cold at G = 0.29 and no table fitted; the seventh is
where cieda.codetable finds a table with the most margin. The window comparators' replicas follow
the same current (design failure note vwin-tracking-replica). The table from cieda.codetable over
the four corners' fits is 3, 2, 1, 1, 0, 0, 0, 0; with it the model bench reads G from 0.033 to 0.243
and bw_ratio 0.026 to 0.044 (tt 0.036, ss 0.026, ff 0.032, ff_cold 0.044).
