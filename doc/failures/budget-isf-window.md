# budget: the kicks began after most of a starved node's sensitivity

Seen: budget bench, ss, 2026-12-21 (signoff sim). The kicks spanned each node's transition from
95 % to 5 % of the swing. On S1's first inverter output m the edge sensitivity at the first kick,
the 95 % point, was 29.9 ps/fC against a peak of 35.1; on the tap node n1 -41.0 against -44.5,
so the integral of Gamma^2 missed the part before the window. The output path's nodes showed the
same at a smaller scale (the combiner's ib node 15.7 against 26.9 ps/fC).

Cause: while the driving gate's input is still moving, its output is held only by a device that is
turning off (in a starved inverter, a starved leg behind a switch), so a charge put on the node
then is not restored before the edge and moves it nearly as much as a charge during the edge. The
95 % point marks where the node starts to move, not where its driver lets go.

Fix: the kicks start 0.75 of the transition's width before the 95 % point and end 0.25 after the
5 % point (benches/budget.py, EXTEND), with 9 kicks on m and n1. Gamma at the first kick is then
3.7 ps/fC on m and -0.6 on n1 (a tenth and a seventieth of the peak), and the line's part of the
jitter rose from 0.67 to 0.79 ps in the same run (with the smaller kicks of budget-kick-size).
