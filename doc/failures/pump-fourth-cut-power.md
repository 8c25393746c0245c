# pump: the fourth cut with its bias block is over the 0.1 mW budget

Runs: study/idle_long.sp (the fourth cut with spice/bias.sp, tt, code 2, vctl 0.3614 V held,
idle, 350-400 ns), study/idle_main.sp (the first cut, branch main, in the same deck) and
study/idle_bias.sp (the bias block alone), 2026-12-23.

What happened: the supply read 289 uA (202 uW) at tt with the first fourth-cut netlist, against
183 uA for the first cut with the same bias block.

Cause: the bias block's pbias replica draws 172 uA (120 uW) at tt by itself, so no pump fits the
0.1 mW with it. The fourth cut's own share was 114 uA: its arrays never stop conducting (four
units, 43 uA, flow from the UP arrays through vbuf into the DN arrays at every code), the reference
branches carried 32 uA (the diode and the DN copy at a full unit), the coarse DN leg's two units
(21 uA) were steered to vdd while idle, and the follower takes some 12 uA.

Fix: partly landed (commit after ac15fb3): the reference diode and the DN copy at half a unit
(16 x 12), the coarse leg drain switched (it serves acquisition only). The pump's share at tt
is now 81 uA (57 uW); the deck 253 uA (177 uW). Next: legs that a code disables switched off as
well as steered (their arrays idle at vbuf today: one unit at code 2, three at code 0); the budget's
split between the pbias replica and the pump stated by the lead.
