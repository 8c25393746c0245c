# pump: the fourth cut's steering drivers swallow short pulses

Runs: study/q_tt_c4_k0.sp, q_tt_c4_k3.sp, q_ss_c4_k3.sp, q_ff_cold_c4_k3.sp (study/mkcharge.py:
the pump and bias, vctl held at the lock point, supply ramped, one UP/DN pair every 2 ns after 110 ns,
5 ps edges through the pump's own inputs, charge from the holding source, idle subtracted;
summary study/qsum.py), 2026-12-23, one die, no draws.

What happened: a 12 ps UP pulse puts 25 aC into vctl at tt code 0 (I x t would be about 130 aC) and
2 aC at ss code 3; a 12 ps DN pulse takes 17 and 2 aC. At ss code 3 a 22 ps pulse delivers
272 aC (UP) and 350 aC (DN), 5 to 7 ps of Icp. Between 22 and 32 ps the slope is Icp (tt code 0:
10.4 aC/ps against 10.5 uA). At ff_cold 12 ps passes (535 aC UP, 718 aC DN at code 3). Near lock
(both 40 ps, then one 5 or 10 ps longer) the charge is not a line: tt code 0 reads +75 and +113 aC
for UP 5 and 10 ps longer, -44 and -114 aC for DN; at ss code 3 the zero-charge offset reads +1.86 ps.

Cause: each leg's make-before-break pair (two cross-coupled NOR2 or NAND2 gates after three
inverters and a NAND2 or NOR2 enable) needs the input to outlast its own loop delay before it
flips; shorter pulses die inside the latch, and the UP and DN chains (NAND-NOR against NOR-NAND)
differ in that delay, more at ss. The first cut's direct drivers pass 12 ps (367 aC at tt code 0).

Fix: not landed. Next: drive the steering pair from complementary outputs of one fast inverter
pair (no cross-coupled loop), each side sized so both switches overlap by a few ps; UP and DN
chains of the same gates; then the charge at 12, 22 and 32 ps and near lock again at every corner.
