# line: N = 4 parallel devices leave the tap spacing just over its allocation

Seen on 2026-12-22, in the line's second cut (the design review R25). Every delay-setting device
of the line was made N parallel devices, written as m = N:
- sinv's legs and switches from m = 3 to m = 3N, and its fixed legs at m = N;
- dl_stage's bank switches at m = N, with cf and cu multiplied by N;
- the tap buffers' first inverter at m = 3N;
- the tap 9 dummy and the bias block's pbias replica scaled the same way.

The runs were `signoff sim` of the mismatch bench at tt, on a copy of commit 2d3593d that carried
these sizes. Their figures, over 20 seeds:

| N | tap_spacing, rms | 4x clock period jitter, worst seed | line power |
|---|---|---|---|
| 4 | 1.518 ps | 9.08 ps | 197 uW |
| 6 | 1.239 ps | 7.40 ps | 290 uW |

The allocation for tap_spacing is 1.5 ps rms (the architecture, Second cut: matching and margin).
N = 4 misses it.

Cause: each instance draws its own offset, so the taps' spread falls as one over the square root
of N. The first cut's 3.03 ps over the square root of 4 is 1.52 ps, so N = 4 leaves no margin at
all. The line's wire loads do not scale with N, so the nodes are only slightly lighter than N
times the first cut's, and that does not help the spread.

Fix: N = 6, landed with the line's second cut (with the bank unit at 6.9 times the first cut's:
failure note line-n6-bank-unit). At tt it gives 1.24 ps rms, 7.40 ps of period jitter at the worst
seed and 290 uW in the line. The line bench at ss with N = 6 gave these figures:
- at cwire 0.15 fF: range_high 6.21 GHz, and the 1.2 GHz lock point in band 0 at 0.353 V;
- at cwire 0.3 fF: range_high 5.98 GHz.

Those were the experiment's runs; the landed cut's figures are the recorded signoff run's (the
README's results).
