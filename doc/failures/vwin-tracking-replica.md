# vwin: the comparators' replicas left behind by a pump current that follows vctl

Runs: the pump bench at tt, ss and ff_cold, and DC sweeps of vwin's replica nodes at the four
corners outside signoff with signoff's header lines, 2026-12-21.

What happened, in three steps.
1. With the pump's unit current self-biased (design failure note pump-fixed-current-bandwidth) and
   vwin's replicas still on its fixed (vdd - Vgs) / R reference, the pump's upper window edge moved
   below vhi at ff_cold (edge 0.606 V, vhi 0.613 to 0.617 V) and to within a few mV of it at tt: at
   the window's top the pump now runs up to twice the current its replicas stand for, and the edge
   where UP runs out of headroom falls with current.
2. The first tracking reference fed the replicas from a copy of the bias block's sink through a
   48-fin diode: pr then came through two mirror steps and nx and ny through one, the reverse of
   the fixed reference's order. Each step's output conductance moved its ratio by 4 to 6 %, the
   lower node's DN/UP ratio fell from 0.97 to 0.93, and Y (vlo) sat at 0.45 V: accept_margin_low
   0.3 to 16 mV.
3. With the order restored (nq and pt stand for nb and pb), X falls with vctl near the top (the
   replica current rises with it), so the margin vih to vhi in vctl came out as m_hi / 1.15: 22.1
   to 23.7 mV against the fixed reference's 24.5 to 29.5. And Y settled 17 mV over the pump's lower
   edge at 125 C (0.184 V), where the model bench then found band 4's loop gain at ff down to 0.0295
   at code 0: no code kept it in 0.03..0.26 (the line's gm/Id falls steeply at the window's floor).

Fix: the tracking reference reaches the replica nodes through the same mirror steps as the fixed
one did; m_hi's resistor is 68 kohm (28 mV, 25 mV in vctl); the lower node's trim is l = 140n, which
puts vlo about 25 mV over the pump's lower edge at 125 C (0.19 V at ss and ff), 0.27 V at tt and
0.30 V at ff_cold, where the fixed reference had 0.21, 0.25 and 0.27 V.
