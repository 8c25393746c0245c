# pump: source switches at Vgs = 0 leaked 3 to 5 times R3's allowance into vctl

Run: leakage sweep of the first cpump (plain source switches, all legs off) at ff and ss, 125 C,
outside signoff with signoff's header lines, 2026-12-20.

What happened: with UP off, each leg's PMOS source switch (gate at vdd, source at vdd) leaked its
Vgs = 0 current, 7.3 nA a fin at ff 125 C, and the mirror below it passed that into vctl: 40 to
75 nA net for the pump (codes 0 to 3), against R3's 15 nA (0.03 % of 50 uA, code 1 at 600 MHz, ff).
Sizing cannot fix it: for this kit's LVT devices at 125 C a switch's off current is 1e-3 of its
on current at a 30 mV drop (PMOS; 5e-4 NMOS), and a longer or stacked switch loses as much on
current as it saves in leakage.

Fix: each leg's switch is a T, two switches in series with their middle node held at the far rail
while off (an NMOS to vss under the UP switches, a PMOS to vdd over the DN ones). The switch next
to the mirror then has its gate at the rail and both ends near vctl: reverse-biased, it leaks two
to three decades less. The pump's worst net leakage over the window became 4 nA at ff (at the
window's top, where the reverse bias is least) and under 0.4 nA at tt; R3's figure 0.13 ps at
600 MHz against 0.5. The filter's precharge uses the same T.
