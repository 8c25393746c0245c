# logic: cfg_lockcnt 0 to 2 judged a band on samples from before its step

Runs: the logic bench at tt (signoff sim logic --corner tt, 2026-12-24), case lockcnt0_1g2; sweeps
of the logic closed around the model fitted at tt, ss, ff and ff_cold (each corner's fit from a
logic bench run of signoff sim, references 0.6 to 1.2 GHz in 0.1 GHz steps at 50 % duty, auto mode
from reset, each run watched 40 logic cycles after its first lock), by a script outside the
repository on modeldeck and logiccases.

What happened. With cfg_lockcnt 0 at tt and 1.2 GHz the search locked in band 0 with vctl under vil,
or at 1.1 GHz failed (cal_fail), where the reset value 32 steps from band 2 to band 1 in FINE and
locks there. Band 2's lock point lies above vih, so FINE steps to band 1; in the next logic cycles
the synchronised win_ok and vih still carried band 2's samples, and an outside count with a target
of 1 or 2 was met on them at once: band 1 was rejected before vctl moved, and FINE stepped on to
band 0, which cannot reach the reference.

Cause. FINE's rule for a lock point outside the accept window counted against cfg_lockcnt with no
floor, and a step cleared the count but not the two-flop synchronisers. At cnt_q = c after FINE's
entry or a step, the judged sample was taken at the (c - 1)th clk_l edge after it: with a target of
1 or 2 the whole judgement rested on samples of the band before. The same held for the lock
judgement on FINE's entry from COARSE.

Attempt 1: both judgements wait for cnt_q >= 2 (FreshCycles, the synchroniser's depth), which
changes nothing from cfg_lockcnt 3 on. Every reference then locked at every corner with 0, 1 and 2,
inside the accept window, and at tt and ss in the band of the reset value; at ff and ff_cold at 0.6
and 0.7 GHz (and 0.8 GHz at ff), counts 0 to 4, 3 and 4 unchanged by the attempt, locked one band
slower than the reset value. There the coarse point of the band before lies under vil; after the
step to the next band vctl slews up to its lock point, and a count of 4 or fewer judged it outside
on the way and stepped past a band that holds the reference inside the window. A count of 8 did not,
at any corner or reference.

Fix. Attempt 1, and in a search (auto mode) the outside count is at least 8 (OutsideCycles, the slew
after a step); manual and hold mode, which never step, keep cfg_lockcnt's count. From cfg_lockcnt 8
on nothing changes, nor from 3 on outside a search (the seq bench's 30 cases print the same lines as
before the mend). The sweeps at the four corners and seven references: with the mended logic,
cfg_lockcnt 0, 1, 2, 3, 4 and 7; with attempt 1's logic, the same as the mended one from 8 on, 8, 32
and 63 (and 16 at ff and ff_cold). Every run locks, inside the accept window, with no loss of lock
over its watch, in the band that the reset value 32 locks in; a lock with 0 takes 103 to 483
reference cycles, with 32 219 to 659. The logic bench at tt on the mended logic: 22 cases, no
failure, the case lockcnt0_1g2 locked in band 1 after 114 ns; the nine other runs whose lines the
run before the mend had shown (manual_end_low, hold_end_low, duty_0g6_d40, lock_0g9, the three
search cases, lockcnt32_1g2 and step_0g6) locked at the same instants.
