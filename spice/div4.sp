* div4: reference divided by four, two toggle flip-flops

.include ../build/xschem/dff.spice

.subckt div4 ck q vdd vss
* ripple of two toggles, D = qb, no reset
xf1 q1b ck q1 q1b vdd vss dff
xf2 q2b q1 q q2b vdd vss dff
.ends div4
