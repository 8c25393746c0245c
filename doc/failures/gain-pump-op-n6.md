# gain: the pump deck at ss and -40 C takes the shunt with the second cut's bias block

Seen on 2026-12-22 in `.ci/run` on a clean clone of commit df726ee. The signoff run of commit
a5000cc showed it too.

What failed:
- The gain bench fits the model at ss and -40 C. Its pump deck holds four pumps, each with its
  bias block, and vctl is held. It found no operating point with KLU.
- It found none with the other sparse solver either.
- It then ran with rshunt 1e9, the fallback ladder's last step (cieda.modelfit.with_fallbacks).
- ngspice named the pump's idle-leg nodes as singular (xcp1.nd0m, xcp3.nnd).
- The fallback is silent in the row: loop_gain_slow_cold reads 0.190 on a deck whose shunt also
  draws nA from the idle legs (the design review R32).

Cause: the idle legs' nodes are held by leakage alone (known-here, "A nearly floating node").
With the first cut's bias block the solver's path happened to land there. With the bias replica
as m = 18 lines it does not.

Tried, none found the point:
- gmin and source stepping at 100 steps each;
- noopiter;
- reltol 1e-4.

Fix, not made: the pump deck run as a transient from a ramped supply with `uic`, as the design
review R32 asks, slow enough that a second rate gives the same figure. Until then the row stands
on the shunted deck, and signoff/pending lists it (shunt_gain_pump).

## Fixed: the ladder's last step is a start from a ramped supply, and the shunt is gone

Runs, 2026-12-22, on this commit's circuits (those of a5000cc): the gain bench through `signoff sim
signoff/cieda.toml gain --corner ss` (the row's -40 C) and `--corner tt` (also at -40 C, the row's
setting); the fit's pump deck by hand (cieda.modelfit.pump_deck, ngspice in a scratch folder on the
corner's header and cells) at ss and tt at -40 C and at tt at 27 C.

What the ladder does now (cieda.modelfit.with_fallbacks, ramped_start): the deck, then the other
sparse solver, then a first transient of the same circuit, the supply ramped from 0 to vdd over
5 ns and every other source held at its t = 0 value, under uic for 5 us (20 us where a node still
drifts). Settled: no node drifts more than 0.1 mV over as long as the deck runs, read over the last
40 ns. Its last point's node voltages, subcircuit nodes included (323 in the pump deck), become the
deck's .ic lines. The log says which deck took the step and why, and so does the fit's pump note.

Two traps on the way:
- The ramp stopped with "timestep too small" at xpfd.ckrb. This happened with 1 ns steps while the
  supply was below 0.2 V. A PWL point every 0.1 ns of the ramp holds the step short there. After
  the ramp, 10 ns steps run 5 us in 5 s of one core.
- Under uic the .ic start was not kept. The devices' internal nodes start at 0 V, and the first step
  kicked the pump's nodes: iref from 0.352 to 1.014 V, an idle leg's source from 0.351 to 0.474 V,
  the coarse leg's from 0.345 to 0.047 V. The same loop-pump-floating-start trap. So the deck's
  tran line keeps no uic. ngspice holds .ic nodes through the operating point, so only the internal
  nodes are solved, and the run starts at the ramp's values to 1e-10 V. That operating point solved
  at once with KLU.

How long it takes to settle (ss, -40 C): the idle legs' mirror sources lay 86 mV under vctl 200 ns
after the ramp, 5.5 mV at 5 us and 5.3 mV at 20 us.

The pump deck's figures (q in uA at codes 0 to 3; zero net charge in ps):

| start | q | zero |
|---|---|---|
| ss -40 C, DC point | none found | |
| ss -40 C, rshunt 1e9 (the recorded run) | 8.879, 18.236, 28.260, 37.348 | +1.718, +0.614, -0.508, -0.620 |
| ss -40 C, ramped: 5 ns, 5 us | 8.9452, 18.4933, 28.8543, 38.3903 | +0.9232, +0.1402, -0.8806, -0.9811 |
| ss -40 C, ramped: 20 ns, 20 us | 8.9470, 18.4953, 28.8501, 38.3862 | +0.9226, +0.1399, -0.8805, -0.9811 |
| tt -40 C, DC point (the gain bench) | 13.5817, 27.0472, 40.2744, 53.6333 | +0.9543, +0.3174, -0.7032, -0.7345 |
| tt -40 C, ramped: 5 ns, 5 us | 13.5818, 27.0473, 40.2739, 53.6330 | +0.9543, +0.3175, -0.7031, -0.7344 |
| tt 27 C, DC point | 14.1707, 27.5119, 39.3713, 52.5229 | +0.2786, -0.3224, -1.4747, -1.4462 |
| tt 27 C, ramped: 5 ns, 5 us | 14.1707, 27.5119, 39.3712, 52.5227 | +0.2787, -0.3224, -1.4746, -1.4462 |

- At ss, a ramp four times slower and four times the settling moved q by at most 0.02 % and the
  zero by at most 0.0006 ps (asked: 1 % and 0.05 ps).
- Where the DC point is found, the ramped start gives the DC point's figures: q within 0.002 % and
  the zero within 0.0001 ps, at tt at -40 C and at 27 C.
- The shunt had read q 0.7 to 2.7 % low and the zero 0.36 to 0.80 ps late.

The row: loop_gain_slow_cold reads 0.19379 at ss and -40 C, on the ramped start. The shunt gave
0.190 (0.189796), and the limit is at most 0.26. The pump step cost 38.8 s of core. The shunt path
cost 74.2 s in the recorded run, which also retried the failed operating point at a 1 ps step. A
failed operating point is no longer retried at a finer step. The whole bench took core_s 109.5,
against 139.9 recorded.

At tt (-40 C) the operating point is found, and the ramped start is not taken. The row reads
0.23407 (core_s 83). The ramped start costs only where it is taken.

Not run: spe_mismatch, whose offset and window decks share the ladder. None of them took the shunt
in the recorded run.
