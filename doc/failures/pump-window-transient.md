# pump window: the first transient decks stopped, and an up and a down ramp averaged kept the lag

Runs: the pump window sub-deck (cieda.pumpwindow, eight pumps with their bias blocks) as a transient
from `uic`, outside signoff on the recorded run's line headers and cells at tt, ss, ff and ff_cold,
with the first cut as committed and with a copy whose cpump and bias devices are written nfin=1 m=N
at the first cut's sizes (known-here, "A nearly floating node": its DC sweep stops after 48 of 201
points at tt), 2026-12-23.

What failed, in order:
- The supply in one 5 ns segment with a step of up to 1 ns stopped at tt at 1.45 ns ("timestep too
  small", node xpw_cpu0.vlob); a 0.1 ns step ran through (56 s of core for 200 ns ramps). With vctl
  rising beside the supply it stopped even at 0.1 ns.
- vctl ramped up over 200 ns and back down over 200 ns, the two ramps' currents averaged at each
  vctl: the lag alone was 3.5 % of Iup and 5.8 % of Idn (half the up-down difference, tt), and the
  average still read the lower edge 7.4 mV and Icp 1.6 % off the DC sweep. At 1 us ramps tt came
  within 0.15 mV, but slower ramps did not bring the average nearer (2 us: 0.20 mV), and ff_cold
  (the m = N copy) read 2.85 mV and 0.57 % off: the down ramp's error (6.8 mV) is no mirror of the up ramp's
  (0.8 mV), since near the lower edge the mirror gates follow a falling current on that small
  current alone.
- vctl following the supply to vdd, held there and ramped down: the m = N copy stopped at ff_cold
  under KLU (which cieda.modelfit adds) during the hold at vdd, 25 to 35 ns into the run.
- A 200 ns time step (vctl moving 0.01 vdd a step on the 20 us ramp, or 0.005 vdd on a 40 us ramp)
  took 1.7 to 3 times the core time of a 100 ns step on the m = N copy; ten supply segments in place
  of 25 saved 17 % of the iterations with SPARSE, but the m = N copy under KLU then took 2,965 (tt)
  and 3,821 (ss) iterations, twice the core time of 25 segments.

Cause: a transient from 0 V needs short steps while the supply rises; the lag of the mirror gates
(200 fF on iref and vgn, charged by Iunit) is first order in the ramp rate but not the same going
up and down; held at vdd an m = N pump's UP legs have no headroom and the floating sources return.

Fix (cieda.pumpwindow): the supply rises over 50 ns in 25 PWL segments (each corner a breakpoint),
vctl is held at 0 until 300 ns and then rises once, to vdd over 20 us, with a time step of at most
0.005 vdd of the ramp, sampled on the sweep's vctl points. With both cuts, at all four corners and
with SPARSE and KLU, it ran through and read each code's edges within 0.15 mV and Icp within
0.06 % (0.08 % at step 0.01) of the first cut's DC sweep; a 40 us ramp moved no edge by more than
0.08 mV nor Icp by more than 0.05 %. Its cost is the DC sweep's with SPARSE (4.2 to 4.7 s of core a
corner against 4.0 to 6.4 s); under KLU it is 4.7 to 5.5 s against the DC sweep's 2.4 to 3.1 s.

## At ss and -40 C (2026-12-23)

The gain bench (`signoff sim` at ss, its row's -40 C) stopped in the window's transient at 76 ns,
"timestep too small" at the pumps' vlo inverter, after the supply's rise and before vctl leaves
0 V. The same deck stopped at the same instant with SPARSE and KLU and at largest steps of 100 and
20 ns. With PWL corners on the held vctl at 60, 80, 100, 150 and 200 ns, each restarting the step,
it ran through: window 201.508 to 552.805 mV, against 201.517 to 552.766 mV with gear integration
and 0.2015 to 0.5528 V from the DC sweep of the recorded run (cieda.pumpwindow.HOLD).
