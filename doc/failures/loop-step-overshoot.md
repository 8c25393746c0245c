# loop: the transistor loop's phase step overshoots at tt with the self-biased pump

Runs: the loop bench at tt (signoff sim loop --corner tt, 2026-12-21, and .ci/run on a clean
clone of commit fb07a9c, 2026-12-21); a pfd and cpump run at tt outside signoff, built from the loop bench's
own pump deck (the corner's header and cells), 2026-12-21.

What happened. From the 22 ps preset (band 1, code 2, G 0.171 by the fit) the transistor loop's
phase error went 21.6, 17.2, 11.4, 6.4, 2.4, -0.6 ... -5.7 ps and came back over about 20
cycles to -1.4 ps; vctl rose 9.6 mV and peaked 1.5 mV above its final value three cycles after
the error changed sign. The decay read G 0.286 where the fit gives 0.171, and the model, from the
same preset, decayed at 0.173 with no overshoot: model_agreement 36.9 % (at most 20). At ff (band
3, code 1) the same bench gave a clean decay at 0.154 and 7.9 %. With the fixed-current pump at tt
(code 3) the decay was clean and the agreement 16.4 %.

What it is not. The pfd and pump alone, with vctl held by an ideal source at the lock point,
given ten cycles of 20 ps error and then none, deliver charge in proportion to the error in
every cycle (20.00 ps within 0.02 ps at every code), and nothing after the error stops: no charge
memory in the pump's switching, its mirror gates or its legs' source nodes.

Where it must be. In how the blocks follow vctl while it moves: the self-biased unit current
(iref follows vctl through the bias block's seven-high sink, then one mirror step for UP
and two for DN, 200 fF on each mirror gate), and the line's pbias, which follows vctl through the bias replica. Either lag makes
the loop's actuator slower than its detector. Not fixed here: the design review's R23 (a second
pole in the loop) was left for later work, and model_agreement stays on signoff/pending with its
figures.

Found since (design failure note loop-second-pole): neither lag is large enough to matter (pbias
0.13 ns; the pump's mirror gates 2 to 2.4 ns, but Iunit moves 3.9 % per 10 mV of vctl). The charge
that no error called for came from the loop deck's start from 0 V: the DN mirror gate was still
charging when the detector came on, so the reset overlap pumped UP only. With the bias block's and
the pump's nodes preset (cieda.loopbench.bias_point) the step decays without overshoot.
