# loop: the second cut's line kicks vctl past the preset clamp

Seen on 2026-12-22, in the line's second cut (N = 6, the design review R25), by `signoff sim` of
the loop bench at each corner on the working tree that carried the new sizes.

What failed:
- At 1.2 GHz, tt, the transistor run started 1.20 ps from its intended point (row loop_start, at
  most 1 ps), and only one pair lay within 1 ps of the zero-charge offset (row loop_lock_pairs,
  at least 3). Its first pairs read -2.81, -3.07, -2.80 and -2.60 ps against an intended -1.61 ps.
- With that mended, at 1.2 GHz, ss, the zero-charge fit's residual was 15.1 uV rms, 6.7 % of the
  span of the vctl changes (at most 5 %), so loop_settled read 0.

Cause: the line's 360 starve gates (18 a sinv, twenty sinvs) hang on vctl, six times the first
cut's. Their gate coupling kicks vctl as the line powers up and at each edge:
- Under the preset clamp of 0.01 S (a 70 ps time constant with the 0.7 pF filter), vctl sat up to
  0.9 mV over its preset during the line's power-up. At the release it stood 0.3 mV high, 1.2 ps
  of tap 8 at K_line -3043 ps/V. A full-line deck whose vctl is the filter's 0.7 pF rather than an
  ideal source reads 8d 0.42 ps shorter than with the source, from the same kicks.
- After the release, vctl settles 0.1 to 0.15 mV off its clamped value within the first pair.
  That pair's vctl window straddles the release, so its change read +43 uV at ss where the fit
  gives -22 uV.

Fix (cieda.loopdeck, cieda.loopbench):
- vctl's clamp is 0.1 S (7 ps with the filter), and the pump's gates keep 0.01 S. At tt the
  run then starts 0.54 ps from its intended point, with four pairs at lock.
- The zero-charge fit leaves out the first pair after the release (FIRST_PAIRS = 1); its error
  still counts for the start and the lock window. At ss the fit's residual is then 0.7 uV, 0.4 %
  of the span, and at tt 3.3 uV, 1.8 %. The offset moves from -2.75 to -2.41 ps at ss and from
  -1.74 to -1.55 ps at tt, which is the first pair's pull taken out.

Two further attempts, not landed. The run's start stays near 1 ps at tt (1.03 ps in a
`signoff sim` of the loop bench at tt with the bank unit at 7.6 fF):
- The full-line run, which sets the preset, took vctl on the loop filter block, started at the
  preset with `.ic`, in place of an ideal source. At the tt lock point this reads 8d 0.42 ps
  shorter (841.40 against 841.82 ps), and the run started 0.56 ps off. But the shift is 0.32 to
  1.45 ps and grows at 600 MHz and ff_cold. In the signoff run of commit 94cdb90, loop at ff_cold
  started +1.02 ps off with one pair at lock, and loop600 at ff had two pairs at lock. The line in
  the loop sits between the two decks, by an amount that depends on the corner. So the kick is not
  the whole of it; the pump's pulses on vctl near the tap edges are not modelled by either deck.
- The clamps were let go over a reference period, falling e-fold by e-fold, so that vctl would
  leave them at the mean of the kicks. Each clamp then weakened during the last clamped pair, and
  the pump's mirror gates moved with it. The run at tt started 5.5 ps off, with no pair at lock.

The miss that these attempts left at tt came mostly from the preset's slope and time step, not
from the kicks: failure note loop-preset-newton, which mends it.
