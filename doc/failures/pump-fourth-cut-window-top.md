# pump: the fourth cut's window top lies under vhi, and vbuf sags near it

Runs: study/win_tt.sp, win_ss.sp, win_ff_cold.sp (study/mkwin.py: the nominal die of the pump and
bias, UP and DN held on at code 3 so vbuf carries only the idle legs, each leg's array current at a
0 V rail probe carrying a circulating 10 uA, vctl ramped 0.18 to 0.55 V over 100 ns after a 150 ns
start; summary winsum.py); study/sw_tt_c4_k3.sp and sw_ss_c4_k3.sp (the follower idle on the same
ramp, then UP alone and DN alone held on), 2026-12-23.

What happened: UP and DN agree within 10 % from 0.18 V up to 0.495 V at tt and 0.455 V at ss at
every code (0.530 V at ff_cold), under today's vhi (0.560, 0.499 and 0.604 V). On the idle ramp vbuf follows vctl within
-9 to +4 mV from 0.18 to 0.42 V at tt (-18 to +12 mV at ss), then falls away: -22 mV at 0.48 V,
-73 mV at 0.54 V (tt), -49 and -107 mV at ss. Holding UP alone or DN alone for 100 ns drives vbuf
to the rail (0.05 or 0.63 V), so those sweeps do not give the legs' static currents.

Cause: the UP arrays' knee (R44) with the PMOS steering switch in series: above about 0.45 V the UP
legs' current falls under DN's. Idle, all four UP units flow through vbuf into the four DN units,
so their difference lands on the follower, whose tails carry 3 uA: once the arrays part by more
than that, vbuf leaves vctl. The 3.7 mV/ns ramp adds a few mV of lag.

Fix: not landed. Next: the UP arrays at N above K (or L = 20 nm lines fewer in series) and wider
PMOS steering switches, until the UP leg's 10 % point at ss clears vhi with the drift margin; the
follower's tails sized for the largest idle UP-DN difference across the window at every corner,
or the window comparator's vhi moved under the measured top.
