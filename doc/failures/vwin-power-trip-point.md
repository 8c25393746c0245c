# vwin bench: the comparators' power was read at a trip point

Run: the pump bench at every corner, before the window comparators got a bench of their own,
2026-12-21 (vwin_power_uw 34.4, 19.8, 51.9 and 48.6 uW at tt, ss, ff and ff_cold).

What happened: the figure was the largest supply power of the comparators over the points of the
pump's leakage sweep, 41 DC points across the pump window. At tt the largest was the point at
0.555 V, 34.4 uW, where vhi's comparator sat half-way through its trip; its neighbours read 28.8
and 29.8 uW. In a DC sweep a comparator with hysteresis solves to a mid-trip point when one falls
near its threshold, and there its second stage and inverter conduct from rail to rail. At ff a
sweep at 2 mV steps reads 54.1 uW at 0.538 V against 39.3 uW 8 mV below it. The figure thus
depended on where the sweep's points fell, and the window's edges came from the pump's search.

Fix: the vwin bench (benches/vwin.sp) reads the static power on its slow ramp at vctl = vdd, the
precharge level, with every comparator settled. The tracking reference follows vctl, so the
settled power rises with vctl at every corner (DC sweeps at tt, ss and ff, trip points aside), and
vctl = vdd is its largest: 38.1, 25.1, 53.7 and 59.0 uW at tt, ss, ff and ff_cold (vwin bench).
