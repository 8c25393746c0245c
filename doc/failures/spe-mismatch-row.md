# spe_mismatch: the static phase error under mismatch is 13 to 26 ps against 6

Runs: the spe_mismatch bench through signoff sim at tt, ss, ff and ff_cold, and the same bench's
decks run outside signoff with draws on one group of blocks at a time, or with resized blocks
(tt: band 1, code 2, vctl 0.3725 V, the tap node's rise 65.5 ps), 2026-12-21.

What happened: with every device of the pump, the pfd and the tap 0 and 8 buffers drawn at 15 mV,
the worst of 20 seeds read 26.3 ps at tt, 17.2 at ss, 16.6 at ff and 13.3 at ff_cold (row: 6; the ff
run came before the bench's last two changes, and .ci/run on a clean clone of commit c185baf read
26.25, 17.23, 10.96 and 13.30 ps),
rms 6.8 to 8.8 ps; Iup/Idn at the lock vctl spread 0.65 to 2.61 at tt (43 % sigma, code 2) and
0.46 to 3.54 at ff_cold (76 %, code 0, one leg a side). Drawn one group at a time (tt):
the pump alone gave 7.0 ps sigma, the pfd alone 1.36, the two tap buffers alone 1.48. The pump's
four matching groups (UP legs, the PMOS copy of iref, the NMOS diode, DN legs) are one instance
each, in weak inversion, as the design review R16 found; times the 21.6 ps reset overlap that is
the whole error. The buffers and the pfd alone leave about 2 ps sigma, so the pump must come to
near 1 ps sigma, six times less.

Attempts:
1. Each 24-fin unit mirror as 24 one-fin instances, the DN reference (copy and diode) scaled up
   twice and split alike, every density and length kept for vwin's replicas: no operating point
   (spe-split-mirror-op).
2. The same with two-fin instances (12 a unit, references 11 and 12): the pump alone at tt read
   -0.9 and -1.5 ps on seeds 1 and 2 (-8.8 and -1.7 before); not run further, each offset run
   cost about three times the core.
3. Two-fin instances with the references scaled by four (22 and 24 instances) and the pfd's reset
   gates doubled (its AND to 4 fins, the rst pull-up to 8): the overlap fell from 21.6 to 17.4 ps,
   the nominal offset from -1.25 to -0.26 ps, and all draws at tt gave 5.54 ps at the worst seed,
   2.75 ps rms. Not landed: the pump window's DC sweep (eight pumps) then found no operating point
   past 0.10 V with KLU and stalled for minutes with SPARSE, which every bench that reads the
   window would meet; the charge per ps of error rose from 41 to 60 aC at the same Icp (the pfd's
   net width per error, which the loop gain and the logic's code table carry); and ss, ff and
   ff_cold were not run.

Cause: mirrors at a few uA in weak inversion, one instance a matching group, and a reset overlap
of 17 to 29 ps; no headroom is left for degeneration in the pump window without moving vwin's
replicas, and the tap buffers (one-fin instances on a 65 ps tap edge) and the pfd hold about 2 ps
sigma on their own.

Open: the row stays missed. What meets it at tt (attempt 3) needs the operating point of the
split pump solved, the pfd's gain restored and the bench's cost cut before it can land.

Second cut, 2026-12-22 (the architecture, Second cut; the bench now draws the bias block with the
pump and gives an m = N line one draw of 15 mV / sqrt(N)):
4. The tap buffers as 12 + 12 one-fin input instances (tapbuf-matching-load), the window
   comparators as m = N lines at four times their current (vwin-replica-ratio), the pfd's phase and
   reset paths as m = N lines with a cut overlap (pfd-overlap-cut, pfd-reset-race-mismatch), the
   first cut's pump. Drawn alone at tt the buffers gave 0.75 ps sigma (1.76 before), the pfd 0.48
   (1.14), the pump 2.2 to 2.4 (5.1; less through the shorter overlap); all drawn, the worst seed
   read 6.5 to 9.0 ps at tt, 9.0 at ss (one die at ss without a zero of net charge until the
   master clear), 5.0 and 5.8 ps at ff (signoff sim). Not landed whole: the pfd's second cut left
   the whole transistor loop unsettled at ff_cold and at tt drove it to a -9.2 ps zero-charge
   offset, and the comparators moved vctl in it (vwin-replica-ratio); the buffers landed.
5. The pump's m = N cut at the first cut's density, legs and Iunit 5x, the DN reference 15x:
   sigma(Iup/Idn) 2.0 to 4.3 % and Icp 2.3 to 3.7 % at tt, ss and ff (46 % and 33 % before), but
   the pump window's DC sweep and the bench's DC decks find no operating point
   (pump-m-operating-point); one-fin keepers on the off legs' sources solve tt, ss and ff but not
   ff_cold's window nor the pump bench's static decks. Not landed.
The row's figures of the landed design are CI's (signoff/pending).
