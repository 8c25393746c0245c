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
