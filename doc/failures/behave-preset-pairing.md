# loop_beh: the preset deck paired tap 8 with the wrong tap 0 edge on the transistor line

Run: loop_beh --transistor dl_stage,tapbuf --band 1 (the whole transistor line, every other block
behavioural), tt, outside signoff in a scratch folder, 2026-12-20.

What happened: the preset deck (the line alone at seven held vctl values, reference at 1.2 GHz)
read 8d as 550 ps at 0.28 V falling to 18.5 ps at 0.40 V, and the bench stopped: 8d = 863 ps lay
outside the points. It measured tap 0's third rise to tap 8's third rise. From a power-up at 0 V
the transistor taps make spurious edges, so the third rises of tap 0 and tap 8 came from
different reference edges: the figures were 8d less one period. A single reference edge from the
operating point (ref high, one fall, one rise) then failed too: half a period low was too short
for the slow first fall from the operating point at low vctl (the line's own note on the first
edge), and a longer low time gave 8d 9 % longer than a periodic run does (940 against 864 ps at
0.38 V), the banks' floating nodes being out of their periodic state.

Fix: the preset deck runs the reference periodically from the power-up, as the loop does, and
follows one edge after three periods stage by stage: tap 0's first rise after that time, then each
next tap's first rise after the previous tap's. A stage delay is always under a period, so the
edge followed is one edge whatever 8d is, and power-up edges are behind it. On the behavioural
line it gives the same points as before to 0.1 ps.
