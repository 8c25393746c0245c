# loop: at ss with -40 C the window comparators' power-up cut the DN legs for one pair, read as G 0.85

Runs: the loop bench at ss with -40 C (`signoff sim signoff/cieda.toml loop --corner ss --at
temp=-40`, the specification's two runs), 2026-12-21, twice: with the bench before and after its
2 ps step over the model's settled error; then its transistor deck rerun outside signoff with the
reference at 1.18394 GHz (tap 8 early by 4 ps instead of late, every .ic line unchanged), once as
it is and once with up, dn, vlo, vil and the pump's DN driver probed.

What was seen. The transistors' phase error a cycle from fine_en went 7.31, 6.69, 3.01, 0.70,
0.35 ... -0.04 ps (4 ps step) and 5.23, 4.83, 1.42, -0.51, -0.59 ... -0.49 ps (2 ps step): vctl
rose 1746 and 1654 uV over the second compared pair, against 50 to 300 uV for the errors of the
other pairs. The zero-charge fit read that pair as gain: loop_gain 0.706 and 0.847 (G by the fit
0.160, the model's 0.191), with its rms misfit over 5 % of the span (settled 0), and
model_agreement 60.5 and 67.7 %. No overshoot: each sequence falls straight to its end. With tap 8
early by 4 ps the same pair still pumped UP, +1427 uV, the wrong way: -3.98, -3.47, -6.00, -7.15,
then -6.30, -5.45, -4.66, -3.99, -3.45 ps, a plain decay at G 0.13 (45 uV/ps x K_line 2.91 ps/mV).
UP and DN of that pair are ordinary pulses (23.9 and 27.6 ps wide).

Cause. The loop deck starts from 0 V (uic) and bias_point presets only the bias block and the
pump; the window comparators (vwin) come up on their own. At -40 C their lower outputs are still
settling when fine_en rises: vlo rose from 3.6 ns, was high (0.65 V) from 4.3 to 5.6 ns and low
again by 5.8 ns, vil high until 6.5 ns, while vctl stayed at 0.391 V, 75 mV over the floor (vlo
trips at 0.316 V). vlo holds every DN leg off (R7), so the second pair delivered UP alone, 1.2 to
1.4 fC on 0.84 pF. Not the circuit: in the chip the comparators have been up since power-on, long
before FINE. At ss (125 C) the comparators settle before fine_en (an earlier two-run loop bench at ss,
signoff sim while designing: 370, 354, 331 uV ... a clean decay).

Fix. cieda.loopbench.bias_point's .op holds the window comparators with the bias block and the
pump, so the loop deck starts vhi, vlo, vih, vil and every node inside vwin at their operating
point with the others (the X1 loop rerun in runs/crossings.md shows it).
