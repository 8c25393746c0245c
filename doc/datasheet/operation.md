## Ports of the IP

| port | direction | what it is |
|---|---|---|
| ref | in | reference clock, 0.6 to 1.2 GHz, 40 to 60 % duty |
| rst_n | in | system reset of the logic, active low |
| cfg_mode[1:0] | in | register: 0 auto, 1 manual band, 2 hold, 3 reserved (acts as auto); reset value 0 |
| cfg_band[2:0] | in | register: band of manual and hold mode (an auto search starts at band 2); reset value 3 |
| cfg_icp[1:0] | in | register: pump code in hold mode; reset value 1 |
| cfg_lockcnt[5:0] | in | register: logic cycles of good lock before locked (0 acts as 1; in auto mode at least 16); reset value 32 |
| clk4x | out | 4x clock, 2.4 to 4.8 GHz, into 10 fF |
| c2i, c2q | out | 2x clocks in quadrature: c2q lags c2i by T/8; for later work: leave unloaded, since any load beyond the XOR skews clk4x's periods and duty |
| locked | out | status: the loop is locked |
| lol | out | status: sticky loss of lock since rst_n |
| cal_fail | out | status: the band search found no band that holds the reference |
| state[2:0] | out | status: the sequencer's state (below) |
| band[2:0], icp[1:0] | out | status: the band and pump code in use |
| vdd, vss | supply | 0.7 V +/- 5 % |

The configuration registers sit outside the IP, in the system's register bank; the logic samples
them in RESET at the start of each search and holds them everywhere else.

## Operating modes

| cfg_mode | mode | what the logic does |
|---|---|---|
| 0 | auto | band search from band 2 (the slowest whose delay at full drive stays under two reference periods at every corner), coarse lock, fine lock, lock count |
| 1 | manual band | cfg_band, no search: a lock point in a margin zone is kept as it stands (locked with vctl inside the outer window); manual mode fails where vctl reaches vhi or vlo |
| 2 | hold | warm start: FINE at once from the present vctl with cfg_band and cfg_icp, no precharge, no band step (a lock point in a margin zone kept as it stands), no watchdog; every later restart is an auto search with precharge |
| 3 | reserved | acts as auto |

## Start-up sequence

| state (code) | outputs | leaves when |
|---|---|---|
| RESET (0) | vctl_rst high (precharge vctl to vdd, shortest delay), for 8 logic cycles | to COARSE (hold mode: to FINE after 2 cycles, no precharge) |
| COARSE (1) | coarse_en: the coarse detector pulls vctl down monotonically | tap 4's rise meets tap 0's fall (early falls): to FINE; too slow at full drive or too fast: one band faster or slower, restart |
| FINE (2) | fine_en, arm: the phase detector drives vctl, the pump code from the band's table entry | win_ok and vctl inside the window for cfg_lockcnt cycles: LOCKED; vctl outside the accept window for cfg_lockcnt cycles: one band toward it (auto mode), or the band kept as it stands (manual and hold mode, an end band, a band beside a rejected one); in auto mode both counts are at least 16, for vctl's slew from the coarse point or a step to the lock point; both judged from FINE's third cycle after its entry or a step on, on samples taken since |
| LOCKED (3) | fine_en, arm, locked | win_ok low or vctl outside the window for 4 logic cycles: lol, RESET with a fresh search |
| FAIL (4) | cal_fail, arm low, vctl parked at vdd | rst_n only |

The logic runs on clk_l, the reference divided by four in transistors (150 to 300 MHz). ref_ok
(the missing-edge detector) low resets the sequencer at once and sets lol if the loop was
locked. Arm rises on entry to FINE and the combiners start on the first tap 0 after it, both 2x
outputs held low until then, so the quadrature order is fixed from every start.
