# loop: the step's overshoot was the pump's mirror gates settling from power-up, not a second pole

Runs (the design review R23), 2026-12-21, all outside signoff from the header and netlist of the
loop bench's run at tt (band 1, code 2, vctl0 0.3647 V) and at ss (band 0, code 3, vctl0 0.4129 V;
ss with -40 C is that header at .temp -40): the line (dline with the bias block, reference through
its driver) under a vctl step; pfd, cpump and bias with vctl moved by an ideal source; a cut loop of
the reference's driver, dline, bias, pfd, cpump and lpf, each block's vctl pin through its own 0 V
source, the detector enabled at 14.6 ns as the logic enables it at arm, started from 0 V (uic, as
the loop deck) or from the bias block's and the pump's operating point; a cycle-by-cycle model of
the loop from the measured blocks.

What was seen. The loop bench at tt went 21.6, 17.2, 11.4, 6.4, 2.4, -0.6 ... -5.7 ps and back (G
0.286 read from the decay against 0.171 by the fit); at ss with -40 C it rang (+24 through -8.7 ps).
The loop bench's own waveforms show the pump adding vctl with no phase error to call for it: 0.71 mV
in the cycle at -0.6 ps, 0.48 mV at -2.8 ps, where 20 ps of error gives 1.1 mV.

Time constants. pbias: 0.13 ns (a 5 mV step of vctl at 0.3725 V moved the line's 8d from 834.4 to
820.6 ps, 820.74 ps at the first edge after the step, 0.37 ns later; K_line 2.76 ps/mV). The pump's
mirror gates: iref 2.3 ns (its settling after a vctl ramp; 2.4 ns from 200 fF on the diode's gm),
vgn 2.0 ns behind it (200 fF on its diode's gm), so DN follows vctl about 4 ns late; but Iunit moves
only 3.9 % per 10 mV of vctl: with vctl ramped 2 mV a cycle for five cycles at zero error the pump's
net charge a cycle moved by under 0.01 fC (20 ps of error: 0.78 fC; its static net 0.044 fC UP).
Nothing in the loop's path responds to vctl with a lag that matters: no second pole.

Cause. The loop deck starts from 0 V (uic) with only vctl preset. iref's 200 fF to vdd starts with 0
V across it, so iref comes up at vdd and only the bias block's sink (5.4 uA at tt) pulls it down;
vgn's 200 fF starts at 0 V and charges only once iref has come down, through a PMOS copy of Iunit.
In the cut loop at tt the detector came on with vgn at 123 mV against its 274 mV: the DN legs were
nearly off, so each cycle's reset overlap (about 20 ps, both sides on) pumped UP only, 0.76 fC a
cycle (33 uA for 23 ps), dying away as vgn arrived over about 25 ns. The loop, first order, chased
that charge past lock and came back at its own G. The cut loop from 0 V repeated the bench: 29.5,
24.3, 17.4, 11.6, 6.7, 3.0, 0.1, -1.9 ... -4.4 ps, G 0.38 read from the decay; at ss 28.2, 26.1,
22.8 ... -1.8 ps, G 0.196 (the bench read 0.195). The model (e_next = e - K_line x Q / C_F, Q = q1 e
u + Q_ov (u - d) + Q_0, with the UP and DN currents u and d from the run's iref and vgn by the
mirrors' DC slopes) fits Q_ov 0.76 fC with 0.017 fC rms misfit and gives 29.5, 22.6, 16.6, 11.5,
7.3, 3.8, 1.1, -0.9 ... -3.7 ps; with the gates settled it gives a plain decay. At ss with -40 C the
gates take about 35 ns: from its preset (tap 8 44.5 ps early at that temperature) the cut loop
pumped UP, the wrong way, for 16 cycles, to -81.6 ps, then swung back as vgn came up: the ring.

Fix. No circuit change: the loop deck presets the bias block's and the pump's nodes at their
operating point at vctl0, and the supplies, so that capacitors to vdd start right
(cieda.loopbench.bias_point, from the design failure note loop-bias-startup, which met the same
start in the two-run form). The same cut loops with that preset (an .op start at tt and ss,
bias_point's .ic lines at ss with -40 C, where the .op failed): tt 23.4, 20.8, 17.4, 14.3, 11.8 ...
0.6, -0.1, -0.4 ps, G 0.183 (fit 0.171); ss 24.7, 23.4, 21.6 ... 4.3 ps, G 0.082 (fit 0.081); ss
with -40 C -41.4, -38.2, -33.8 ... -1.7 ps, G 0.12 to 0.13: no overshoot, no ring. The whole
transistor loop with the logic at tt (cieda.loopdeck.build with bias_point's lines, 32 reference
cycles, arm at 17.6): 27.8, 25.2, 21.3, 17.8, 14.8, 12.2, 10.0 ... 2.1, 1.5 ps, G 0.17 (fit 0.171),
iref and vgn within 2 mV of their operating point throughout. The bias block's design notes (the
datasheet's Blocks) now give these time constants in place of its claim. What stays in the circuit: after vctl falls from vdd
(auto mode's precharge and COARSE; vctl moved from vdd to the lock point over eight cycles, the
detector on at zero error, code 2) the gates lag by a few cycles and the pump's net charge leans DN
by at most 0.13 fC at tt and 0.15 fC at ss with -40 C, gone in about eight cycles: a few ps of error
at FINE's start, which the model bench's cold starts do not see.
