# pump: drain-switched legs simulate in every state, but each pulse carries 1 to 9 fC of drain charge

Runs: the pump's third cut (the study's m = N mirrors and diodes) with drain-switched legs (below),
one pump and its bias block as transients from a supply ramped over 20 ns under `uic`, vctl held by
a source (idle, UP on, DN on, both; trains of UP alone, DN alone and both, 1.2 GHz, 10 ps edges),
tt, ss, ff, ff_cold; the pump bench's decks (window, static, offset, precharge) at the four corners,
outside signoff with the window's vctl ramp ending at 0.99 vdd; signoff sim pump at tt, 2026-12-23.

The legs: each mirror's source on its rail and its gate on iref or vgn (the diodes' replica source
switches dropped); a T switch from its drain to vctl (the middle node to the far rail while off, as
the source-switched T); off, the mirror pulls its own drain to its rail and sits at Vds = 0, so no
node is left to leakage. A one-fin keeper on the drain was not fitted: the drain is back at the rail
within 20 uV before each next pulse, so a keeper would add capacitance and a fight at the edges.

What happened:
- Every state simulates at every corner, codes 0 and 3, 5 to 7 s of one core a deck: idle current
  into vctl -24 pA (tt, 0.356 V), -29 pA (ss, 0.341 V; -28.7 pA with a 200 ns ramp), -45 pA (ff),
  -25 pA (ff_cold); the study's source-switched pump in the same deck stops at its first UP pulse.
  The pump bench's window, static (KLU found no point at tt, SPARSE did), offset and precharge
  decks ran at every corner in 23 to 51 s. The small deck (first cut too) stopped with "timestep
  too small" 30 ps after the first driver edge at largest steps of 20 ps to 0.5 ns, under KLU,
  SPARSE and gear; it runs with a breakpoint every 2 ps for 400 ps around each edge.
- Charge sharing: as a leg turns on, its drain (960 to 1920 fins of drain, about 8 to 9 fF a unit)
  falls from the rail towards vctl through the switch, with a time constant near 45 ps, longer than
  the pulse. Per 30 ps pulse (50 % width) at code 0: tt (vctl 0.3557 V) UP +1.74 fC, DN -2.40 fC,
  both -0.66 fC a cycle (I x t is 0.31 fC); 50 ps pulses +2.58, -3.19, -0.60 fC; ff_cold
  (0.338 V) +2.64, -3.02, -0.37 fC; ss (0.341 V) +1.10, -1.69, -0.59 fC; tt code 3 +6.89, -9.05,
  -2.14 fC. The first cut in the same deck: +0.48, -0.48, -0.001 fC. The net is 26 to 72 ps of
  static phase error at Icp (allocation for charge sharing 0.3 ps, 0.3 ps x 10 uA = 3 aC); the
  bench's pump_offset_ps_1g2 reads -79, -50, -8.6, -76 ps (tt, ss, ff, ff_cold; first cut 2.1,
  3.8, 2.3, 0.5). The charge a pulse grows by 0.042 fC a ps of width at tt, code 0 (42 uA; Iup 10.4 uA), so
  near lock the pump's gain is about four times its Icp.
- Kicks: the drains' swing through the mirrors' gate-drain overlap moves iref by -5.7 mV and vgn by
  +6.5 mV at tt, code 0 (-21.6 and +24.4 mV at code 3; first cut 1 mV and 0.6 mV).
- Window (bench decks, ramp to 0.99 vdd): tt 0.224 to 0.589 V, ss 0.117 to 0.513, ff 0.110 to
  0.536, ff_cold 0.265 to 0.629 (first cut 0.184-0.564, 0.168-0.514, 0.166-0.567,
  0.189-0.606). Icp at tt within 1 % of the first cut's, Iup/Idn 1.037 (tt). Leakage (pump, filter,
  comparators) +3.77 nA at ss and +11.5 nA at ff at the window's new lower edge (the switch next to
  vctl reverse-biased only by vctl), against 1.75 and 3.4 nA (0.03 % of the least Icp).
- signoff sim pump at tt did not finish in 12 minutes: the window's UP-on pumps stall as vctl
  reaches vdd (every UP node at vdd, the mirrors at Vds = 0; either solver); the same deck runs to
  0.99 vdd in 4 s.

Cause: the mirrors were made 40 times larger for matching (the design review R33), so the node a
drain switch moves carries 40 times the first cut's capacitance, and it moves by vdd - vctl (UP) or
vctl (DN), which differ with vctl. Source switching keeps the mirror's drain on vctl; drain
switching with the off drain at the rail cannot, whatever the switch and keeper sizes: the two
charges would have to match within 3 aC of about 2 fC at every corner and vctl.

Fix: not landed; the route is closed at these mirror sizes. Holding an off leg's drain at vctl's
potential (current steering into a node driven by a unity-gain replica of vctl) removes the swing,
but adds an amplifier; not tried. The loop benches were not run.
