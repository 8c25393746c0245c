# tap buffers: 6 x N inputs meet their 600 MHz allocation but move the band plan

Seen on 2026-12-23, with the tap buffers' first inverter at m = 36 a side in place of m = 18 (the
design review R31: tap 0 and 8's offset at most 1.2 ps sigma at 600 MHz, tt and ss).

Runs (`signoff sim`, each on a copy of the working tree with the sizes):
- spe_mismatch with the buffers group drawn alone at 600 MHz, 20 seeds: m = 18 gives 1.30 ps (tt)
  and 1.55 ps (ss); m = 30 gives 1.04 and 1.22 ps; m = 36 gives 0.93 and 1.11 ps.
- line at m = 36: range_high 5.77 GHz at ss (6.21 at m = 18), 5.57 GHz at 0.3 fF, band_overlap
  44.5 %; tt 9.42 GHz. The 1.2 GHz lock at ss moves from 0.353 to 0.379 V in band 0.
- mismatch at tt, m = 36: tap_spacing 1.117 ps rms, djpp_mismatch 7.09 ps, duty 50.47 %, the line
  348 uW against 302.
- logic at tt: with m = 36 the bench missed 4 cases (duty60_1g2 and step_auto_0g6_1g2 ended with
  vctl over vih; step_auto_1g2_0g6 set no loss of lock within 40 logic cycles of the step), with the
  pfd's first cut as with its second; with m = 18 and the pfd's second cut it met every case. A
  signoff run of the whole project on a clean clone of the candidate with both changes read the
  same logic misses.

Cause: the buffers' inputs load every stage; 18 more one-fin gates a side slow each band by about
8 % at its fast end, so the bands' lock points move against the accept window, on which the logic
judges a lock.

Fix: not landed; the product keeps m = 18. The buffers at 6 x N need the band plan retuned with
them (cf and cu lowered to hold each band's delay), and the logic bench met again at every corner.

## The tap node's fixed load lowered with them (2026-12-23, not landed)

`signoff sim` of line at tt and ss and logic at tt, each on a copy of commit 6e15588 with the tap
buffers at m = 36 and dl_stage's Cof (the tap node's fixed load only; Cmf, on the inner node, as it
is) lowered by the buffers' added gate load:
- Cof = cf - 1.5 fF: range_high 6.16 GHz at ss (6.21 at m = 18), 5.94 GHz at 0.3 fF, band_overlap
  41.96 %; tt 9.98 GHz, 53.2 %; the logic bench met every case at tt (19 cases, none missed).
- Cof = cf - 2.0 fF: range_high 6.31 GHz at ss, 6.07 GHz at 0.3 fF, band_overlap 41.0 %; tt
  10.19 GHz, 52.5 %; the logic bench met every case at tt.
Not run: the other corners of line and logic, model, the loops, mismatch and spe_mismatch (the
buffers group at 600 MHz with the lighter tap node), the budget bench's stand-ins at m = 36, and a
whole CI run. With those, Cof = cf - 1.5 to 2.0 fF is the next attempt at R31's buffers.

## Every bench the candidate touches (2026-12-23, not landed)

`signoff sim` of each bench at each of its corners, one corner a run, on two copies of commit
d15565e with the tap buffers at m = 36 and Cof = cf - 1.5 fF, against the recorded run (CI on
commit d93aded, m = 18). The budget bench's stand-ins for tap 0's and tap 2's buffer inputs are at
m = 36 (they were at 18).
- line at tt, ss, ff and ff_cold, each also at 0.3 fF wires: every row met. range_high 9.98, 6.16,
  12.93 and 15.89 GHz (recorded 10.27, 6.21, 13.76, 16.82); range_high_doubled_wire at ss 5.94 GHz
  (5.98); band_overlap 53.2, 42.0, 58.8, 62.9 % (52.3, 41.7, 57.1, 61.4); range_low within 0.025
  GHz. At ff_cold the 1.2 GHz lock point moved from band 4 at 0.419 V to band 3 at 0.370 V (the
  line's choice of the band with the most margin).
- logic at tt: 19 cases, none missed. mismatch at tt: tap_spacing 1.147 ps rms (1.234), djpp
  7.26 ps (7.35), duty 50.48 % (50.49); the line 338 uW against 302.
- budget at ss: exited 1 (random_jitter not measured). K_line through the ISF read 1.7e16 ps/V
  against the chain's -2448: the line's noise deck found one operating point (tap 1's stage with
  every line node held, pbias +1 mV) with 2^59 A through pbias and xa's PMOS source node at 0.43 V
  in place of 0.665; by hand the same point solves at 0.1 mV either side, and with `noopiter` (gmin
  stepping from the start). Fix (benches/budget.py, with the candidate): the noise deck runs with
  `noopiter`. Then: random_jitter 0.387 ps (0.388), K_line through the ISF -1.0 % off the chain's
  (8.5 %), tapbuf 0.027 ps (0.032).
- gain at ss, -40 C: loop_gain_slow_cold 0.191 (0.183), met.
- model at tt, ss, ff, ff_cold: lock_time 479, 422, 683, 827 cycles (483, 414, 735, 835),
  loop_bandwidth 0.0374, 0.0232, 0.0329, 0.0430; met. At ff_cold the 1.2 GHz cases at 40 and 60 %
  duty lock in band 3 (band 4 before).
- loop at tt, ss, ff, ff_cold: every row met. static_phase_error 2.03, 3.22, 0.64, 0.09 ps (2.11,
  3.26, 0.86, 0.79); period_jitter_dj 2.82, 4.70, 1.26, 0.42 ps; power at tt 0.594 mW (0.556);
  loop_offset_agreement at most 0.156 ps. At ff_cold the loop runs in band 3 at code 1 (band 4 at
  code 0), its loop gain 0.196 (0.089).
- loop600 at tt, ss, ff, ff_cold: every row met; static_phase_error_600 0.53, 1.21, 1.62, 0.10 ps
  (0.58, 1.24, 1.69, 0.08), loop600_offset_agreement at most 0.52 ps.
- spe_mismatch at tt: no value. The first run exited 1: seed 13 at 1.2 GHz stopped ("timestep too
  small" at the held vctl source) at 1 ps, with the other solver and from its ramped start; by hand
  the same deck runs with gear integration. Fix (benches/spe_mismatch.py, with the candidate): such
  a deck runs once more with gear (on seed 12, which runs with both, gear moved the three pairs'
  charges by 0.5 to 3.2 aC, under 0.1 ps). The second run, with a loop of the buffers group alone at 600
  MHz added by hand for this study (not kept), was stopped at the bench's 50 minutes inside that
  loop (seed 15 of 20), so the rows have no value and the buffers' 600 MHz sigma was not read.
  What it printed before: 1.2 GHz, 20 seeds, largest offset 43.59 ps (44.69), sigma 11.58 ps
  (12.03), seed 13 +2.75 ps with gear (+3.23 at m = 18); the buffers group alone 0.51 ps sigma
  (0.76); 600 MHz, 20 seeds, largest 65.20 ps and sigma 18.83 ps read from its seed lines (66.14,
  19.48). Both rows still miss their 6 ps, as recorded. Its decks ran slower than in the recorded
  run: from seed 10 every deck at 1 ps (one stopped at 2 ps) and 31 decks again with the other
  solver (none in the recorded run); the parts before the added loop took 38.5 minutes (the whole
  bench 13.4 minutes of core in the recorded run), so the bench's 50 minutes and its CI share are
  at risk with the candidate.
Not run: spe_mismatch at ss, ff and ff_cold; the buffers group at 600 MHz with Cof = cf - 1.5 fF;
Cof = cf - 2.0 fF on any bench (no failure here came from the band plan); a whole CI run.

## The offset decks' stops, and the candidate landed (2026-12-23)

Cause of spe_mismatch's stops at tt with the candidate: not the circuit but the deck's ideal
drivers. A voltage source's current converges within abstol (1 pA) plus reltol of itself, and an
m = N line rounds its terminal currents to about N x 6e-14 A (failure note
pump-third-cut-transients): the drivers of tap nodes 0 and 8 carry only the buffers' gate current,
and at m = 36 its rounding exceeds that tolerance. Seed 13's deck at tt, which stopped with either
solver and from its ramped start, ran through at 1 ps and at 2 ps once each ideal driver (n0, n8,
t4, en) also carried a fixed 10 uA from an ideal source beside it (the held vctl's current, the
only one read, is not touched); its net charge over the run moved 4.5 aC between the two steps.
Run outside signoff, by hand on that seed's deck: 0.25 ps steps, and abstol = 1e-10, did not
help at tt; trap with xmu = 0.4 and gear ran it.

Fix, landed with the candidate (the gear fallback above was not kept): spe_mismatch's offset deck
gives each ideal driver a fixed 10 uA. `signoff sim` of spe_mismatch at tt, ss and ff_cold on a
copy of the candidate with it: no seed deck stopped at tt or ss (tt 789 s of core against 803 in
the recorded run, ss 491 against 498); at ff_cold, as in the recorded run, the seeds' operating
points fail (NaN at every node of the drawn core, gmin and source stepping failing; 14 decks to
the other solver and the ramped start, 527 s against 522). The figures: worst seed 43.59, 43.51
and 65.41 ps (tt, ss, ff_cold), 600 MHz 61.27 and 47.59 ps (tt, ss); the buffers group alone at
1.2 GHz 0.48 ps sigma at tt (0.76 at m = 18). Both mismatch rows still miss, as recorded.
