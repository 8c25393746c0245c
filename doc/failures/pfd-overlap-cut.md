# pfd: a shorter reset overlap raised the charge per ps of error, and at ff_cold broke the bench's fit

Runs: scratch decks built on benches/spe_mismatch.py's lock point and offset deck through
`signoff sim` (the pfd group drawn alone at tt, 20 seeds; the nominal deck at each corner; a
dead-zone deck at ss with tap 8 at c, c -/+ 0.25 ps and c -/+ 4 ps), 2026-12-22. Before the second
cut the overlap read 21.6 ps at tt, 28.8 at ss, 20.0 at ff and 17.0 at ff_cold, with 41.4, 51.1,
40.3 and 23.5 aC a ps of error.

What happened (each attempt the matched pfd of the landed netlist, or that netlist with its
flip-flop and output devices doubled to m = 8, and the reset sized as named):
1. The landed reset (AND pair m = 4, rst driver m = 8) with lighter q nodes (output TGs and
   inverters m = 2, the flip-flops' qb inverters 2 fins): overlap 13.6 ps at tt, 18.0 at ss; the dead zone stayed
   closed at ss (charge at -/+ 0.25 ps 1.06 and 0.99 of the slope), but the charge per ps rose to
   102 aC at tt and 143 at ss (2.5 and 2.8 times): the pump's drivers no longer pass the whole
   pulse, and the charge grows steeply with width.
2. Every flip-flop and output device at m = 8, the AND's NMOS pair m = 8: with the rst driver at
   m = 16 the overlap read 13.0 ps at tt and 16.9 at ss (140 and 202 aC a ps); at m = 8, 17.8 ps
   at ss (161 aC), where the charge at c - 0.25 ps had the wrong sign at a 0.5 ps step, and a
   drawn seed at tt gave a falling charge (the bench stops).
3. The same, rst driver m = 16, with the AND's NMOS pair at m = 4, 3 or 2 (overlap 17.0/22.2,
   19.0/25.0 and 22.3/29.7 ps at tt/ss; the pfd group 0.52 ps sigma over 40 seeds at m = 4): at
   m = 4 and 3 the nominal deck at ff_cold (overlap 13.7 and 15.3 ps) reads 13.7 and 13.3 % of
   nonlinearity at the bench's 2 ps step (the bench stops over 10 %), 3.3 % at a 0.5 ps step;
   with a 0.05 fF trim capacitor too, 12.9 %. At m = 2 ff_cold holds (3.3 %, overlap 17.9 ps),
   but with the trim the nominal offset reads -1.91 ps at tt against +1.34 at ff_cold: the spread
   between them grows with the overlap, past what +/- 1.5 ps allows.
4. The landed netlist with the AND's NMOS pair at m = 3: overlap 17.6 ps at tt, 49.5 aC a ps
   (+20 %), nominal offset -1.25 ps; at ff_cold the nominal deck found no operating point with
   either sparse solver (trouble at the tap buffer's output).
5. A one-fin NMOS gate as a trim load on ckfb moved the offset 0.15 ps a sigma of its own draw
   (its gate charge follows its threshold): a trim is a capacitor.

Cause: the pump's input chain (three inverters into the legs' NAND and NOR drivers) passes the whole
charge of a pulse of about 19 ps at tt and 25 ps at ss at its input (the charge per ps within 3 %
of the first cut's there); shorter, the charge grows faster than the width: +20 % at 17 ps and
+52 % at 15.4 ps at tt, 2.5 times at 13.6 ps. At ff_cold (code 0,
one leg a side) the UP and DN chains answer a short pulse differently, and the bench's 2 ps step
resolves that badly once the overlap is under about 16 ps there with fast flip-flop edges.

Fix: the landed pfd keeps the flip-flops' phase devices at m = 4 (rst driver m = 8, the AND's
NMOS pair m = 4): overlap 15.5 ps at tt, 20.4 at ss, 14.3 at ff, 12.1 at ff_cold
(21.7, 28.9, 20.1 and 17.0 before, on the same tap buffers); at ss the charge at c -/+ 0.25 ps is
-23.0 and +11.7 aC about -4.5 aC at c, a local slope 1.01 times that read at -/+ 4 ps (68.9 aC a
ps; a 0.25 ps step); the ff_cold deck fits within 4.1 % at the bench's step; the charge per ps
rises 52 % at tt, 53 % at ss, 55 % at ff and 44 % at ff_cold (63.5, 68.0, 68.2 and 35.5 aC), for
C_F to absorb. Until C_F grows, the model bench at tt reads bw_ratio 0.0577 against 0.05 (0.0363 in the
recorded run before the second cut; signoff sim model at tt, 2026-12-22).

Open: every drawn die at ss is not yet safe. With all three groups drawn (the second-cut tap
buffers of commit 0324d61), seed 13 at ss gives a charge that no longer moves with the error
(slope -2e-5 C/s: the bench stops) at overlaps of 20.7, 23.4 and 28.3 ps alike (the AND's pair at
m = 4, 3 and 2, one draw order), while the first-cut pfd's draw order reads 15.3 ps on its seed 13:
the die's pump or buffers, not the overlap, swallow the pulses, which the pump's own mismatch
run must find. The m = 8 flip-flop (pfd group 0.52 ps sigma over 40 seeds) needs its overlap
held near 20 ps at ss without the ff_cold fit's trouble: the bench's step at ff_cold, or a pump
chain that passes shorter pulses alike on UP and DN.

Addendum (integration, 2026-12-22): with the cut overlap (15.5 ps at tt, 20.4 at ss, 12.1 at
ff_cold) and C_F at 1.05 pF for the 1.5x charge a ps, signoff sim of the loop bench at ff_cold
missed loop_settled: the transistor run's charge against error fitted no line within 5 % of its
span (11.2 uV rms; the four pairs at lock scattered -29 to +18 uV at the same error), where the
first cut's pfd settles. The reset path went back to the first cut's overlap (AND pair 2 one-fin,
rst pull-up 5 one-fin into 24 fins with the master clears of pfd-reset-race-mismatch): 21.8,
29.4, 20.6 and 17.2 ps at tt, ss, ff and ff_cold, 40.8, 41.9, 41.6 and 23.5 aC a ps (the first
cut's), so C_F went back to 0.7 pF; the m = N matching of the phase and reset paths stays. The
nominal offset then reads -1.72, -2.12, -0.59 and +1.77 ps with the trim at 0.04 fF (-1.93, -2.56,
-0.73 and +1.64 at 0.08 fF); the overlap cut, and with it the pump's share through it, stays open
with the pump's second cut.

Second addendum (integration, 2026-12-22): with the first cut's overlap back and C_F at 0.7 pF,
signoff sim of the loop bench still missed loop_settled at ff_cold (fit rms 17.4 uV over 10 pairs,
over 5 % of the span; the pairs at lock -17, -58, +8, +12 uV at errors of 1.1 to 1.3 ps), and at
tt the whole transistor loop ran from its preset (-1.7 ps, the block deck's zero-charge error) to
-11.4 ps in four pairs, its zero-charge offset -9.2 ps, so the bench stopped (no pair at lock).
The same benches met every row with the first cut's pfd on the second cut's tap buffers (loop at
ff_cold, signoff sim). Cause not found in the time: the second-cut pfd behaves in the whole loop
(taps from the line, en from the logic, the bench's preset operating point) unlike in its block
decks. The first cut's pfd is back in the product; the pfd's second cut (0.48 ps sigma at tt) stays
open with the pump's.

Third addendum (the second addendum's cause, 2026-12-23): the whole loop's -9.2 ps at tt was the
window comparators' second cut, not the pfd. At commit e6c3526 the tree held both second cuts: the
comparators' (m = N lines at four times the current) had landed about 70 minutes before the pfd's
last change and were taken out 20 minutes after it (failure note vwin-replica-ratio, its last
paragraph). Runs: signoff sim of the loop bench (1.2 GHz, the specification's two runs) on a copy of
commit e6c3526 and on the product of commit 8d52511 with the second cut's pfd (the netlist of
e6c3526); then the first run's transistor deck by hand to 6 ns with the comparators' outputs and the
pfd's UP and DN written, and the second-cut comparators alone on vctl held at the preset, started
from the same .ic lines with uic.
1. e6c3526 as it stands, tt: the pump block deck -1.705 ps; the pairs -3.06, -6.36, -10.82, -11.36
   ps, vctl +1648.5, +1617.1, -432.7, -506.9 uV a pair; "zero net charge" -9.229 ps at a fit rms of
   468 uV (over 5 % of the span), no pair at lock: the second addendum's run.
2. e6c3526 with the first cut's comparators, nothing else changed, tt: the pairs -2.31, -2.22,
   -2.17, -2.12 ps, vctl -34.8, -19.9, -16.9, -11.6 uV; zero-charge offset -1.815 ps (fit rms 3.27
   uV), 0.11 ps from the block deck's -1.705 ps; settled. At ff_cold: +0.791 ps against +1.254 (0.46
   ps apart), fit rms 1.51 uV, the pairs at lock +18.6, +21.3, +17.9, +16.2 uV; settled. (The
   ff_cold scatter of the second addendum was not rerun with the second-cut comparators.)
3. The product of commit 8d52511 (the line's second cut at N = 6, the loop bench of the design
   review R36) with the second cut's pfd: tt -2.110 ps against the block deck's -2.008 (0.10 ps
   apart, fit rms 2.35 uV, four pairs at lock, settled); ff_cold +0.803 against +1.271 (0.47 ps
   apart, fit rms 2.52 uV, the pairs at lock +6.2, +5.5, +4.4 uV, settled).

Cause. The comparators' lower edge node Y is a current-ratio node that only its legs' output
conductance holds (vwin-replica-ratio). The loop deck starts from .ic lines with uic, so the
devices' charge is not at the operating point: alone on vctl held at 0.3733 V, the second cut's Y
went from its 0.283 V to 0.60 V within 0.3 ns, then crept back (0.52 V at 1 ns, 0.43 at 2, 0.37 at
4, 0.32 at 6 ns). While Y lies over vctl, vlo is high: in the loop deck from 0.46 to 4.51 ns, past
the clamps' release at 2.42 ns. vlo holds every DN leg off (as in failure note
loop-fine-en-kick-cold), so the first two measured pairs (tap 0 at 3.03 and 3.87 ns) pumped UP
alone, 1.17 fC a pair into 0.71 pF, and tap 8 came 8.6 ps earlier (3.27 mV at 2.65 ps a mV). The
pfd's pulses were ordinary throughout (UP 20 to 22 ps, DN 23 to 32 ps as the error grew). A line
through those pairs is no zero-charge offset. The same start explains vwin-replica-ratio's -1.2 to
-8.5 ps with the first cut's pfd. The candidates on the pfd's side (the line's tap edges and loads,
en, the retimer, supply and vctl ripple, the output load, the operating point) were the same in runs
1 and 2: only the comparators changed, and the 7.5 ps went with them.

Fix: none to the pfd or to its block deck; they agree in the whole loop. The second cut (0.48 ps
sigma) can come back as it was at e6c3526 once its own rows are rerun (not done here: the loop at tt
and ff_cold only). The first cut stays in the product until then. For the comparators' second cut:
start X and Y at their operating point with the pump's mirror gates (the loop bench's preset
clamps), or give them a path that settles before the release, and have the loop bench read vlo and
vhi over the measured pairs and stop where either is high.
